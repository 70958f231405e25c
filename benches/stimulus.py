#!/usr/bin/env python3
"""Code schedules of the Brovane benches.

Writes, for each stepped bench, the enable and band_sel sources (BENCH.inc)
and the measurement windows (BENCH.json) that benches/measure.py reads.
Both come from the one schedule below, so the deck and its post script
cannot drift apart. Run `python3 benches/stimulus.py` after a change;
`make stimulus-check` fails when the committed files differ.
"""

import json
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
OUT = HERE / "stimulus"

CARRIER_HZ = 2.2e9
LOAD_OHM = 50.0
MSB_CELLS = 15
LSB_BITS = 4

# Enable edges into the channel pins
EDGE_S = 50e-12
SOURCE_OHM = 200

# Dwell of one code, in carrier cycles
# Each count comes from a long-dwell run of its bench (16 settling and 4 measured
# cycles a code): a 3-cycle settle moves the channel figures by under 0.01 dB, and
# the state change needs 10 cycles for 0.002 dB. The carry window gets 6 cycles,
# because the LSB cells that turn off at a carry keep drawing current while their
# switch drains charge up, and a 3-cycle settle read every carry 0.04 to 0.07 LSB
# less negative than the long run.
START_CYCLES = 4
SETTLE_CYCLES = 3
MEASURE_CYCLES = 2
STATE_SETTLE_CYCLES = 10
DNL_SETTLE_CYCLES = 8
DNL_CARRY_SETTLE_CYCLES = 6

# vcas step at the end of the channel run: code 0, then 255 for about one code period
# The sag peaks within a carrier cycle of the step, so 5 cycles after it hold the minimum.
STEP_ZERO_CYCLES = 4
STEP_AFTER_CYCLES = 5

BAND_POINTS_HZ = [1.7e9, 1.9e9, 2.1e9, 2.3e9, 2.5e9, 2.7e9]

# Settling of a band point, in carrier cycles from the start of its run
# Each run starts from the full-code operating point with the carrier idle. The
# clock tapers' local rail (an rppd into a cap_cmim, a time constant of about
# 2.1 ns) then sags by up to 48 mV at the slow corners as the tapers' current
# builds, and the output follows it down, at 2.7 GHz and ss_cold by 0.89 dB
# after the tenth cycle. At 1.7 and 1.9 GHz the sag moves the output little, and
# vcas, which rises over about 6 ns, lifts it by a few hundredths of a dB. Each
# count is the first whole cycle from which runs of 30 to 40 ns stayed within
# 0.02 dB of their last 8 ns: at ss_hot and ss_cold at every point, in both
# states at 2.3 and 2.5 GHz, and at tt at 1.7 and 2.7 GHz. 1.9 GHz, whose own
# runs needed 10, takes the count of 1.7 GHz.
BAND_SETTLE_CYCLES = {1700: 15, 1900: 15, 2100: 16, 2300: 20, 2500: 25, 2700: 31}

# The measured window again, at least this much later, shows that it had settled
BAND_CHECK_OFFSET_S = 15e-9

# Solver tolerance of a band point
# Runs of both band benches at tt at reltol 1e-4 and 1e-3 moved every point by
# 0.007 dB and 0.05 point of drain efficiency or less, but 2.7 GHz, whose output
# read 0.023 dB and 0.17 point high at 1e-3 (doc/notes/solver-tolerance.md). That
# point keeps 1e-4.
BAND_RELTOL = 1e-3
BAND_RELTOL_TIGHT = {2700: 1e-4}

# Band table: band_sel = 1 serves every carrier up to LOW_BAND_TOP_HZ, band_sel = 0 above
# Every row is judged in the state that the table gives its carrier. The band bench
# also runs the other state at the two band points beside the crossover.
LOW_BAND_TOP_HZ = 2.3e9

# Band change through the amplitude encoder's sequence, in 4-ns code periods
# The code goes to 0, band_sel follows one period later, and the code returns
# four periods after it went to 0.
CODE_PERIOD_S = 4e-9
BAND_SEL_DELAY_PERIODS = 1
BAND_HOLD_PERIODS = 4


def table_state(carrier_hz):
    """band_sel that the band table gives a carrier."""
    return 1 if carrier_hz <= LOW_BAND_TOP_HZ * (1 + 1e-9) else 0


def enables(code):
    """Thermometer and binary enables of an 8-bit code."""
    if not 0 <= code <= 255:
        raise ValueError(f"code {code} out of range")
    msb = code >> 4
    therm = [1 if i < msb else 0 for i in range(MSB_CELLS)]
    binary = [(code >> j) & 1 for j in range(LSB_BITS)]
    return therm, binary


def pin_names():
    return [f"en_t{i}" for i in range(MSB_CELLS)] + [f"en_b{j}" for j in range(LSB_BITS)]


def pin_levels(code, state):
    therm, binary = enables(code)
    return therm + binary + [state]


def stepped(steps, carrier_hz, start_cycles):
    """Edge times and windows of a list of (code, state, settle, measure) steps."""
    period = 1.0 / carrier_hz
    time = start_cycles * period
    edges = []
    windows = []
    for code, state, settle, measure in steps:
        edges.append((time, pin_levels(code, state)))
        start = time + settle * period
        windows.append({"code": code, "state": state, "carrier_hz": carrier_hz,
                        "start_s": start, "cycles": measure,
                        "serving": state == table_state(carrier_hz)})
        time = start + measure * period
    return edges, windows, time


def pwl_sources(edges, title):
    """PWL sources, through SOURCE_OHM, for every enable and band_sel."""
    names = pin_names() + ["band_sel"]
    lines = [f"* {title}",
             "* Generated by benches/stimulus.py from its schedule; do not edit.",
             f"* Logic sources switch between 0 and vlogic with {EDGE_S * 1e12:.0f} ps edges",
             f"* and drive the pins through {SOURCE_OHM} ohms.", ""]
    for index, name in enumerate(names):
        level = edges[0][1][index]
        points = [f"0 {{{level}*vlogic}}"]
        for time, levels in edges[1:]:
            if levels[index] != level:
                points.append(f"{time:.6e} {{{level}*vlogic}}")
                points.append(f"{time + EDGE_S:.6e} {{{levels[index]}*vlogic}}")
                level = levels[index]
        body = "\n+ ".join(" ".join(points[k:k + 4]) for k in range(0, len(points), 4))
        lines.append(f"Vsrc_{name} src_{name} 0 PWL({body})")
        lines.append(f"Rsrc_{name} src_{name} {name} {SOURCE_OHM}")
    return "\n".join(lines) + "\n"


def channel_schedule():
    staircase = [0, 1, 2, 4, 8] + [16 * m for m in range(1, 16)] + [255]
    state = table_state(CARRIER_HZ)
    return [(code, state, SETTLE_CYCLES, MEASURE_CYCLES) for code in staircase]


def dnl_schedule():
    codes = [0]
    for m in range(1, 16):
        codes += [16 * m - 1, 16 * m]
    state = table_state(CARRIER_HZ)
    return [(code, state, DNL_CARRY_SETTLE_CYCLES if code % 16 == 0 and code else DNL_SETTLE_CYCLES,
             MEASURE_CYCLES) for code in codes]


def vcas_step(edges, time, state):
    """Append code 0 then 255 after time; return the step's record and the new stop."""
    period = 1.0 / CARRIER_HZ
    edges.append((time, pin_levels(0, state)))
    step = time + STEP_ZERO_CYCLES * period
    edges.append((step, pin_levels(255, state)))
    stop = step + STEP_AFTER_CYCLES * period
    record = {"file": "", "carrier_hz": CARRIER_HZ, "before_s": step - period,
              "step_s": step, "stop_s": stop}
    return record, stop


def write_stepped(name, steps, title, step_tail=False):
    edges, windows, stop = stepped(steps, CARRIER_HZ, START_CYCLES)
    state = steps[-1][1]
    schedule = {"bench": name, "load_ohm": LOAD_OHM, "windows": windows}
    if step_tail:
        record, stop = vcas_step(edges, stop, state)
        record["file"] = f"{name}.dat"
        schedule["vcas_step"] = record

    for window in windows:
        window["name"] = f"c{window['code']}_s{window['state']}"
        window["file"] = f"{name}.dat"
    (OUT / f"{name}.inc").write_text(
        pwl_sources(edges, title) + f".param tstop={stop + 2 / CARRIER_HZ:.6e}\n")
    (OUT / f"{name}.json").write_text(json.dumps(schedule, indent=1) + "\n")


def level(code, pin):
    """ngspice expression of one pin's level for a code parameter."""
    if pin < MSB_CELLS:
        return f"(floor({code}/16) > {pin} ? 1 : 0)"
    bit = pin - MSB_CELLS
    return f"(floor({code}/{2 ** bit})-2*floor({code}/{2 ** (bit + 1)}))"


def write_step():
    """Sources for a step from code_a to code_b at tstep, band_sel from bsel.

    At tchange the encoder's band change follows: the code goes to 0, band_sel
    flips one code period later and the code returns after the hold. A deck
    without a band change sets tchange beyond its stop time.
    """
    delay = BAND_SEL_DELAY_PERIODS * CODE_PERIOD_S
    hold = BAND_HOLD_PERIODS * CODE_PERIOD_S
    lines = ["* Code step from code_a to code_b at tstep, band_sel from bsel, and the",
             "* encoder's band change at tchange",
             "* Generated by benches/stimulus.py; do not edit.",
             f"* Logic sources switch between 0 and vlogic with {EDGE_S * 1e12:.0f} ps edges",
             f"* and drive the pins through {SOURCE_OHM} ohms.", ""]
    for pin, name in enumerate(pin_names()):
        before = f"{{vlogic*{level('code_a', pin)}}}"
        after = f"{{vlogic*{level('code_b', pin)}}}"
        lines.append(f"Vsrc_{name} src_{name} 0 PWL(0 {before} {{tstep}} {before}")
        lines.append(f"+ {{tstep+{EDGE_S:.0e}}} {after} {{tchange}} {after} {{tchange+{EDGE_S:.0e}}} 0")
        lines.append(f"+ {{tchange+{hold:.4e}}} 0 {{tchange+{hold + EDGE_S:.4e}}} {after})")
        lines.append(f"Rsrc_{name} src_{name} {name} {SOURCE_OHM}")
    lines.append("Vsrc_band_sel src_band_sel 0 PWL(0 {vlogic*bsel}")
    lines.append(f"+ {{tchange+{delay:.4e}}} {{vlogic*bsel}} {{tchange+{delay + EDGE_S:.4e}}} {{vlogic*(1-bsel)}})")
    lines.append(f"Rsrc_band_sel src_band_sel band_sel {SOURCE_OHM}")
    (OUT / "step.inc").write_text("\n".join(lines) + "\n")


def band_runs():
    """(carrier, state) of each band run: the table's state, and both beside the crossover."""
    below = max(carrier for carrier in BAND_POINTS_HZ if table_state(carrier) == 1)
    above = min(carrier for carrier in BAND_POINTS_HZ if table_state(carrier) == 0)
    runs = []
    for carrier in BAND_POINTS_HZ:
        state = table_state(carrier)
        runs.append((carrier, state))
        if carrier in (below, above):
            runs.append((carrier, 1 - state))
    return runs


def band_point_cycles(carrier_hz):
    """Settling cycles, check offset in cycles and run length in cycles of a band point."""
    settle = BAND_SETTLE_CYCLES[round(carrier_hz / 1e6)]
    offset = math.ceil(BAND_CHECK_OFFSET_S * carrier_hz - 1e-9)
    return settle, offset, settle + offset + MEASURE_CYCLES


def band_reltol(carrier_hz):
    """reltol of a band point's run."""
    return BAND_RELTOL_TIGHT.get(round(carrier_hz / 1e6), BAND_RELTOL)


def write_band_bench(name, runs, title, about):
    """Schedule and deck of one band bench, a run for each (carrier, state)."""
    windows = []
    for run, (carrier, state) in enumerate(runs, start=1):
        settle, offset, _ = band_point_cycles(carrier)
        point = f"f{carrier / 1e6:.0f}_s{state}"
        common = {"file": f"{name}_{run}.dat", "code": 255, "state": state, "carrier_hz": carrier,
                  "cycles": MEASURE_CYCLES, "serving": state == table_state(carrier)}
        windows.append({"name": point, **common, "start_s": settle / carrier})
        windows.append({"name": f"{point}_late", **common, "start_s": (settle + offset) / carrier,
                        "check_of": point})
    schedule = {"bench": name, "load_ohm": LOAD_OHM, "windows": windows}
    (OUT / f"{name}.json").write_text(json.dumps(schedule, indent=1) + "\n")

    lists = [
        "set carriers = ( " + " ".join(f"{carrier:.1e}" for carrier, _ in runs) + " )",
        "set states = ( " + " ".join(str(state) for _, state in runs) + " )",
        "set cycles = ( " + " ".join(str(band_point_cycles(carrier)[2]) for carrier, _ in runs) + " )",
        "set tolerances = ( " + " ".join(f"{band_reltol(carrier):.0e}" for carrier, _ in runs) + " )",
        "set runlist = ( " + " ".join(str(run) for run in range(1, len(runs) + 1)) + " )",
    ]
    template = (HERE / "band.tmpl").read_text()
    text = (template.replace("@TITLE@", title).replace("@ABOUT@", about).replace("@BENCH@", name)
            .replace("@RUNS@", "\n".join(lists)))
    (HERE / f"{name}.sp").write_text(text)


def write_band():
    """The band table's points, and the other state beside the crossover, in two benches."""
    runs = band_runs()
    write_band_bench("band", [run for run in runs if run[1] == table_state(run[0])],
                     "Brovane band, full code at the six band points",
                     "* Every band point in the state that the band table gives it.")
    write_band_bench("band_other", [run for run in runs if run[1] != table_state(run[0])],
                     "Brovane band, full code beside the crossover in the other state",
                     "* The two band points beside the crossover in the state that the band table\n"
                     "* does not give them.")


# Stress runs: carrier, code after the step, band change, carrier cycles
# The full-code carriers are the band edges, 2.2 GHz, the last carrier of each state
# beside the crossover and the worst harmonic carrier of each state that the
# network's AC bench prints. The band change leaves the low-band state at its last
# carrier. At ff_hot and -40 C the cascode, trap and tertiary peaks of 20-cycle runs
# at 1.7 and 2.7 GHz all fell in the first two cycles after the step, and cycles 14
# to 19 read 0.01 to 0.14 V lower, so 11 cycles at the code follow it. A disabled
# switch drain settles more slowly, so code 128 keeps 14.
FIRST_HIGH_BAND_HZ = LOW_BAND_TOP_HZ + 10e6
# network_ac at tt: state 1 is worst at 1.9 GHz (5f, 0.29), state 0 at 2.31 GHz
WORST_HARMONIC_HZ = {1: 1.9e9, 0: 2.31e9}
FULL_CYCLES = 14
HALF_CODE_CYCLES = 17
CHANGE_CYCLES = 20
STRESS_RUNS = [
    (1.7e9, 255, 0, FULL_CYCLES), (2.2e9, 255, 0, FULL_CYCLES), (2.7e9, 255, 0, FULL_CYCLES),
    (LOW_BAND_TOP_HZ, 255, 1, CHANGE_CYCLES), (FIRST_HIGH_BAND_HZ, 255, 0, FULL_CYCLES),
    (WORST_HARMONIC_HZ[1], 255, 0, FULL_CYCLES), (WORST_HARMONIC_HZ[0], 255, 0, FULL_CYCLES),
    (2.2e9, 128, 0, HALF_CODE_CYCLES),
]

STOPPED_EXTRA = """
  * supply current with the carrier stopped, over the last 4 ns
  if $stops[$run] > 0
    let t_end = time[length(time) - 1]
    let t_from = t_end - 4e-9
    let ivddh_avg = 1e9
    meas tran ivddh_avg avg i(vvddh) from=$&t_from to=$&t_end
    if ivddh_avg > 1e8
      set missing = "VDDH current"
      set lost = 1
    end
    let stopped_ma = -1e3 * ivddh_avg
    set stoppedma = "$&stopped_ma"
    echo "stress: VDDH current with the carrier stopped $stoppedma mA"
  end
"""


def deck_runs(runs):
    """Control-language lists of (carrier, state, code, change, stop, cycles) runs."""
    columns = list(zip(*runs))
    names = ("carriers", "states", "codes", "changes", "stops", "cycles")
    lines = []
    for name, column in zip(names, columns):
        values = " ".join(f"{value:.3e}" if name == "carriers" else str(value) for value in column)
        lines.append(f"set {name} = ( {values} )")
    lines.append("set runlist = ( " + " ".join(str(index + 1) for index in range(len(runs))) + " )")
    return "\n".join(lines)


def write_stress_decks():
    """The stress, misuse and stopped-carrier decks, from one template."""
    template = (HERE / "stress.tmpl").read_text()
    stress = []
    for carrier, code, change, cycles in STRESS_RUNS:
        run = (carrier, table_state(carrier), code, change, 0, cycles)
        if run not in stress:
            stress.append(run)
    misuse = [(1.7e9, 1 - table_state(1.7e9), 255, 0, 0, FULL_CYCLES),
              (2.7e9, 1 - table_state(2.7e9), 255, 0, 0, FULL_CYCLES)]
    stopped = [(1.7e9, table_state(1.7e9), 255, 0, 1, HALF_CODE_CYCLES)]
    decks = {
        "stress": ("Brovane device stress in the band table's state",
                   "* Full code at every carrier of the stress table, code 128 and a band change.",
                   stress, ""),
        "misuse": ("Brovane device stress in the wrong band state",
                   "* Full code at both band edges in the state that the band table does not give them.",
                   misuse, ""),
        "stopped": ("Brovane device stress and supply current with the carrier stopped",
                    "* clk_p held high and clk_n low while the code steps from 0 to 255.",
                    stopped, STOPPED_EXTRA),
    }
    for name, (title, about, runs, extra) in decks.items():
        figures = '  echo "ivddh_ma = $stoppedma"' if extra else ""
        text = (template.replace("@TITLE@", title).replace("@ABOUT@", about)
                .replace("@RUNS@", deck_runs(runs)).replace("@SWITCHES@", "xtert xtrap")
                .replace("@EXTRA@", extra.rstrip("\n")).replace("@FIGURES@\n", figures + "\n" if figures else ""))
        (HERE / f"{name}.sp").write_text(text)


def main():
    OUT.mkdir(exist_ok=True)
    print("writing channel schedule")
    write_stepped("channel", channel_schedule(),
                  "Channel staircase at 2.2 GHz in the band table's state, then a step from "
                  "code 0 to 255", step_tail=True)
    print("writing dnl schedule")
    write_stepped("dnl", dnl_schedule(), "Carry codes 16m-1 and 16m at 2.2 GHz")
    print("writing band schedule")
    write_band()
    print("writing code step sources")
    write_step()
    print("writing stress, misuse and stopped-carrier decks")
    write_stress_decks()
    return 0


if __name__ == "__main__":
    sys.exit(main())
