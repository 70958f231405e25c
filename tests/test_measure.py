# Brovane measurement tests

import cmath
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure.py"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(SCRIPT.parent))

import measure  # noqa: E402

CARRIER = 2.2e9
PERIOD = 1.0 / CARRIER
LOAD = 50.0
COLUMNS = ["time", "v(out)", "v(vddh)", "i(vvddh)", "v(vddl)", "i(vvddl)"]


# Signal helpers

def jittered_time(start, stop, step, seed):
    """Steps drawn between half and one and a half of `step`."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.5 * step, 1.5 * step, int(2 * (stop - start) / step) + 16)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def tone(time, phasor, frequency=CARRIER):
    return (complex(phasor) * np.exp(2j * np.pi * frequency * time)).real


def dbm_of(amplitude):
    return 10.0 * math.log10(amplitude ** 2 / (2.0 * LOAD) / 1e-3)


def write_data(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<16}" for name in names) + "\n")
        np.savetxt(handle, table, fmt="% .12e")


def write_run(folder, bench, plan, cycles=4, slot_cycles=6, points=100, seed=1, vcas_name="v(vcas)"):
    """Lay each file's windows one after another, each in its own slot.

    A plan entry gives name, file, code, state, phasor and optionally carrier_hz,
    vddh_a, vddl_a and vcas (volts). Inside a slot the output is a steady tone and
    the supplies are constant, with the window starting one cycle into the slot.
    """
    folder = Path(folder)
    windows = []
    by_file = {}
    for entry in plan:
        by_file.setdefault(entry["file"], []).append(entry)
    for file, entries in by_file.items():
        carrier = entries[0].get("carrier_hz", CARRIER)
        period = 1.0 / carrier
        slot = slot_cycles * period
        time = jittered_time(0.0, slot * len(entries), period / points, seed)
        columns = {name: np.zeros_like(time) for name in COLUMNS}
        columns["time"] = time
        with_vcas = any("vcas" in entry for entry in entries)
        if with_vcas:
            columns[vcas_name] = np.zeros_like(time)
        for index, entry in enumerate(entries):
            inside = (time >= index * slot) & (time < (index + 1) * slot)
            if index == len(entries) - 1:
                inside |= time >= index * slot
            columns["v(out)"][inside] = tone(time[inside], entry["phasor"], carrier)
            columns["v(vddh)"][inside] = 2.0
            columns["i(vvddh)"][inside] = -entry.get("vddh_a", 0.1)
            columns["v(vddl)"][inside] = 1.2
            columns["i(vvddl)"][inside] = -entry.get("vddl_a", 0.01)
            if with_vcas:
                columns[vcas_name][inside] = entry.get("vcas", 0.0)
            windows.append({
                "name": entry["name"], "file": file, "code": entry["code"],
                "state": entry["state"], "carrier_hz": carrier,
                "start_s": index * slot + period, "cycles": cycles,
                "serving": entry.get("serving", True),
            })
        write_data(folder / file, columns)
    schedule = folder / f"{bench}.json"
    schedule.write_text(json.dumps({"bench": bench, "load_ohm": LOAD, "windows": windows}, indent=1))
    return schedule


def run_cli(*arguments, cwd=ROOT, signoff_dir=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments)],
        cwd=cwd, env=environment, capture_output=True, text=True, timeout=120)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def measured(code, state, phasor, vddh_w=0.2, vddl_w=0.012, carrier_hz=CARRIER, vcas=None, serving=True):
    window = measure.Window(
        f"c{code}_s{state}_{round(carrier_hz / 1e6)}", "run.dat", code, state, carrier_hz, 0.0, 4, serving)
    return measure.Measurement(window, complex(phasor), vddh_w, vddl_w, vcas)


# Lock-in

def test_lockin_amplitude_phase_power():
    amplitude, phase = 0.8, math.radians(37.0)
    time = jittered_time(0.0, 20 * PERIOD, PERIOD / 100, seed=7)
    value = 0.3 + amplitude * np.cos(2 * np.pi * CARRIER * time + phase)
    value += 0.1 * np.cos(3 * 2 * np.pi * CARRIER * time + 1.0)
    start = 3.3 * PERIOD + 17e-12
    phasor = measure.lockin(time, value, CARRIER, start, 8)

    assert abs(abs(phasor) / amplitude - 1.0) < 1e-3
    assert abs(math.degrees(cmath.phase(phasor) - phase)) < 0.5
    power = measure.dbm(measure.power_w(phasor, LOAD))
    assert abs(power - dbm_of(amplitude)) < 0.01


def test_lockin_sine_lags_cosine():
    time = jittered_time(0.0, 10 * PERIOD, PERIOD / 100, seed=8)
    phasor = measure.lockin(time, 0.5 * np.sin(2 * np.pi * CARRIER * time), CARRIER, 2 * PERIOD, 4)
    assert abs(math.degrees(cmath.phase(phasor)) + 90.0) < 0.5
    assert abs(abs(phasor) - 0.5) < 5e-4


def test_lockin_reads_only_window():
    start, cycles = 4 * PERIOD, 4
    stop = start + cycles * PERIOD
    time = np.union1d(jittered_time(0.0, 14 * PERIOD, PERIOD / 100, seed=9), [start, stop])
    amplitude = np.where(time < start, 3.0, np.where(time > stop, 0.2, 1.0))
    value = amplitude * np.cos(2 * np.pi * CARRIER * time)
    phasor = measure.lockin(time, value, CARRIER, start, cycles)
    assert abs(abs(phasor) - 1.0) < 2e-3

    early = measure.lockin(time, value, CARRIER, start - PERIOD, cycles)
    assert abs(early) > 1.3


def test_lockin_refuses_partial_cycles():
    time = np.linspace(0.0, 10 * PERIOD, 2001)
    value = np.cos(2 * np.pi * CARRIER * time)
    for cycles in (2.5, 0, -1, True, "4"):
        with pytest.raises(measure.MeasureError, match="cycles"):
            measure.lockin(time, value, CARRIER, 0.0, cycles)


def test_schedule_refuses_partial_cycles(tmp_path):
    schedule = write_run(tmp_path, "channel", [
        {"name": "c255_s1", "file": "channel.dat", "code": 255, "state": 1, "phasor": 1.0}])
    content = json.loads(schedule.read_text())
    content["windows"][0]["cycles"] = 3.5
    schedule.write_text(json.dumps(content))
    result = run_cli("channel", "--schedule", schedule, "--dir", tmp_path)
    assert result.returncode != 0
    assert "c255_s1" in result.stderr and "cycles" in result.stderr


# Supply power

def test_supply_power_uses_ngspice_sign():
    time = jittered_time(0.0, 5 * PERIOD, PERIOD / 50, seed=3)
    voltage = np.full_like(time, 2.0)
    delivering = np.full_like(time, -0.05)
    assert abs(measure.supply_power(time, voltage, delivering, PERIOD, 4 * PERIOD) - 0.1) < 1e-12
    assert abs(measure.supply_power(time, voltage, -delivering, PERIOD, 4 * PERIOD) + 0.1) < 1e-12


def test_supply_power_of_window_only():
    time = np.union1d(jittered_time(0.0, 8 * PERIOD, PERIOD / 64, seed=4), [2 * PERIOD, 6 * PERIOD])
    current = np.where((time >= 2 * PERIOD) & (time <= 6 * PERIOD), -0.05, -0.5)
    power = measure.supply_power(time, np.full_like(time, 1.2), current, 2 * PERIOD, 6 * PERIOD)
    assert abs(power - 0.06) < 1e-12


# Channel staircase

def staircase(steps, offset=0.004 + 0.002j, angle_deg=-25.0):
    """Phasors of codes 0, 16, ..., 240, 255 along one direction."""
    direction = cmath.exp(1j * math.radians(angle_deg))
    return offset + direction * np.concatenate(([0.0], np.cumsum(steps)))


def channel_set(phasors, state=1, other_full=None, vddh_w=None):
    vddh_w = vddh_w or {}
    result = [measured(code, state, phasor, vddh_w=vddh_w.get((code, state), 0.2))
              for code, phasor in zip(measure.STAIRCASE_CODES, phasors)]
    other = 1 - state
    other_phasor = phasors[-1] * 0.9 if other_full is None else other_full
    result.append(measured(255, other, other_phasor, vddh_w=vddh_w.get((255, other), 0.2), serving=False))
    return result


def test_step_ratio_one_small_step():
    steps = np.full(16, 15.75 / 15)
    steps[6] = 0.25
    ratios = measure.step_ratios(staircase(steps * 0.1))
    assert abs(ratios.min() - 0.25) < 1e-9
    assert int(ratios.argmin()) == 6

    figures = measure.channel_figures(channel_set(staircase(steps * 0.1)), LOAD)
    assert abs(figures["step_ratio_min"] - 0.25) < 1e-9


def test_step_ratio_reversed_step():
    steps = np.full(16, 16.5 / 15)
    steps[11] = -0.5
    figures = measure.channel_figures(channel_set(staircase(steps * 0.1)), LOAD)
    assert abs(figures["step_ratio_min"] + 0.5) < 1e-9


def test_step_ratio_counts_only_the_projection():
    phasors = staircase(np.full(16, 0.1), angle_deg=0.0)
    phasors[9] += 0.3j
    ratios = measure.step_ratios(phasors)
    assert np.allclose(ratios, 1.0, atol=1e-9)


@pytest.mark.parametrize("other_gain", [1.25, 0.8])
def test_channel_takes_the_table_state(other_gain):
    phasors = staircase(np.full(16, 0.1))
    full = phasors[-1]
    other_full = full * other_gain
    vddh_w = {(255, 1): 0.25, (255, 0): 0.4}
    figures = measure.channel_figures(channel_set(phasors, 1, other_full, vddh_w), LOAD)

    full_power = abs(full) ** 2 / (2 * LOAD)
    assert abs(figures["pout_dbm"] - dbm_of(abs(full))) < 1e-9
    assert abs(figures["de_pct"] - 100 * full_power / 0.25) < 1e-9
    assert abs(figures["ptotal_mw"] - 1e3 * (0.25 + 0.012)) < 1e-9
    assert abs(figures["pvddh_mw"] - 250.0) < 1e-9
    assert abs(figures["pvddl_mw"] - 12.0) < 1e-9
    zero_power = abs(phasors[0]) ** 2 / (2 * LOAD)
    assert abs(figures["code0_dbc"] - 10 * math.log10(zero_power / full_power)) < 1e-9


def test_channel_refuses_a_staircase_outside_the_table_state():
    measurements = channel_set(staircase(np.full(16, 0.1)))
    flipped = [measure.Measurement(measure.Window(m.window.name, m.window.file, m.window.code, m.window.state,
                                                  m.window.carrier_hz, m.window.start_s, m.window.cycles,
                                                  not m.window.serving if m.window.code == 255 else True),
                                   m.phasor, m.vddh_w, m.vddl_w) for m in measurements]
    with pytest.raises(measure.MeasureError, match="band table gives state 0"):
        measure.channel_figures(flipped, LOAD)


def test_channel_needs_one_table_window_at_full_code():
    measurements = channel_set(staircase(np.full(16, 0.1)))
    both = [measure.Measurement(measure.Window(m.window.name, m.window.file, m.window.code, m.window.state,
                                               m.window.carrier_hz, m.window.start_s, m.window.cycles, True),
                                m.phasor, m.vddh_w, m.vddl_w) for m in measurements]
    with pytest.raises(measure.MeasureError, match="more than one window in the band table's state"):
        measure.channel_figures(both, LOAD)


def test_channel_code128_efficiency_and_curve():
    phasors = staircase(np.full(16, 0.1))
    measurements = channel_set(phasors, vddh_w={(128, 1): 0.05})
    figures = measure.channel_figures(measurements, LOAD)
    middle = phasors[8]
    assert abs(figures["de128_pct"] - 100 * abs(middle) ** 2 / (2 * LOAD) / 0.05) < 1e-9
    assert abs(figures["total_eff128_pct"] - 100 * abs(middle) ** 2 / (2 * LOAD) / (0.05 + 0.012)) < 1e-9
    full = phasors[-1]
    assert abs(figures["total_eff_pct"] - 100 * abs(full) ** 2 / (2 * LOAD) / (0.2 + 0.012)) < 1e-9
    for code, phasor in zip(measure.STAIRCASE_CODES, phasors):
        assert abs(figures[f"pout_{code}_dbm"] - dbm_of(abs(phasor))) < 1e-9


def test_channel_needs_every_code():
    measurements = channel_set(staircase(np.full(16, 0.1)))
    without_128 = [m for m in measurements if m.window.code != 128]
    with pytest.raises(measure.MeasureError, match="code 128"):
        measure.channel_figures(without_128, LOAD)
    without_other = [m for m in measurements if m.window.state == 1]
    assert "pout_dbm" in measure.channel_figures(without_other, LOAD)
    without_full = [m for m in measurements if m.window.code != 255 or m.window.state == 0]
    with pytest.raises(measure.MeasureError, match="no window in the band table's state at code 255"):
        measure.channel_figures(without_full, LOAD)


# DNL

LSB = 0.01


def dnl_set(phasor_by_code, state=0, vcas=None):
    vcas = vcas or {}
    return [measured(code, state, phasor, vcas=vcas.get(code)) for code, phasor in phasor_by_code.items()]


def dnl_codes():
    return [0] + [code for segment in range(1, 16) for code in (16 * segment - 1, 16 * segment)]


def clean_phasors(angle_deg=40.0, offset=0.0015 - 0.0007j):
    direction = cmath.exp(1j * math.radians(angle_deg))
    return {code: offset + direction * LSB * code for code in dnl_codes()}


def test_dnl_clean_staircase():
    figures = measure.dnl_figures(dnl_set(clean_phasors()), LOAD)
    assert figures["dnl_max_lsb"] < 1e-6


def test_dnl_carry_of_one_and_a_half():
    phasors = clean_phasors()
    direction = cmath.exp(1j * math.radians(40.0))
    phasors[111] = phasors[112] - 1.5 * LSB * direction
    figures = measure.dnl_figures(dnl_set(phasors), LOAD)
    assert abs(figures["dnl_max_lsb"] - 0.5) < 1e-9
    assert figures["dnl_worst_code"] == 112
    assert dict(measure.carry_dnl(phasors))[112] == pytest.approx(0.5, abs=1e-9)


def test_dnl_reversed_carry():
    phasors = {code: LSB * code for code in dnl_codes()}
    phasors[79] = phasors[64] + 17 * LSB
    assert phasors[80] - phasors[79] == pytest.approx(-LSB)
    dnl = dict(measure.carry_dnl(phasors))
    assert dnl[80] == pytest.approx(-2.0, abs=1e-9)

    magnitude_only = abs(phasors[80] - phasors[79]) / (abs(phasors[80] - phasors[64]) / 16) - 1
    assert abs(magnitude_only) < 1e-9
    figures = measure.dnl_figures(dnl_set(phasors), LOAD)
    assert figures["dnl_max_lsb"] == pytest.approx(2.0, abs=1e-9)
    assert figures["dnl_worst_code"] == 80
    assert figures["dnl_80_lsb"] == pytest.approx(-2.0, abs=1e-9)
    assert figures["dnl_96_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert len([name for name in figures if name.startswith("dnl_") and name.endswith("_lsb")
                and name != "dnl_max_lsb"]) == 15


def test_dnl_phase_only_carry():
    phasors = {code: 0.2 + LSB * code for code in dnl_codes()}
    top = phasors[192]
    rotation = 2 * math.asin(LSB / (2 * top))
    phasors[191] = top * cmath.exp(1j * rotation)
    assert abs(phasors[192] - phasors[191]) == pytest.approx(LSB)

    expected = top * (1 - math.cos(rotation)) / LSB - 1
    dnl = dict(measure.carry_dnl(phasors))
    assert dnl[192] == pytest.approx(expected, abs=1e-9)
    assert dnl[192] < -0.9
    figures = measure.dnl_figures(dnl_set(phasors), LOAD)
    assert figures["dnl_worst_code"] == 192
    assert figures["dnl_max_lsb"] > 0.9


@pytest.mark.parametrize("first, second, worst_code, worst", [
    (0.3, -0.4, 144, 0.4),
    (0.4, -0.3, 48, 0.4),
])
def test_dnl_worst_carry(first, second, worst_code, worst):
    phasors = clean_phasors(angle_deg=0.0, offset=0.0)
    phasors[47] = phasors[48] - (1 + first) * LSB
    phasors[143] = phasors[144] - (1 + second) * LSB
    figures = measure.dnl_figures(dnl_set(phasors), LOAD)
    assert figures["dnl_worst_code"] == worst_code
    assert figures["dnl_max_lsb"] == pytest.approx(worst, abs=1e-9)


def test_dnl_cascode_pair():
    vcas = {code: 0.9 + 1e-4 * code for code in dnl_codes()}
    vcas[175] = vcas[176] + 0.012
    figures = measure.dnl_figures(dnl_set(clean_phasors(), vcas=vcas), LOAD)
    assert figures["vcas_pair_mv"] == pytest.approx(12.0, abs=1e-9)
    assert "vcas_pair_mv" not in measure.dnl_figures(dnl_set(clean_phasors()), LOAD)


# Band

BAND_MHZ = (1700, 1900, 2100, 2200, 2300, 2500, 2700)


LOW_BAND_TOP = 2300


def amplitude_of(level_dbm):
    return math.sqrt(2 * LOAD * 1e-3 * 10 ** (level_dbm / 10))


def band_set(levels, top=LOW_BAND_TOP, late=None):
    """levels maps (MHz, state) to dBm; state 1 serves carriers up to top MHz.

    Each point gets a check window 15 ns later, at the level that late gives
    it (default: the same level).
    """
    late = late or {}
    result = []
    for (mhz, state), level in levels.items():
        serving = state == (1 if mhz <= top else 0)
        first = measured(255, state, amplitude_of(level), carrier_hz=mhz * 1e6, serving=serving)
        window = first.window
        check = measure.Window(f"{window.name}_late", window.file, 255, state, window.carrier_hz,
                               window.start_s + 15e-9, window.cycles, serving, check_of=window.name)
        result.append(first)
        result.append(measure.Measurement(check, complex(amplitude_of(late.get((mhz, state), level))),
                                          first.vddh_w, first.vddl_w))
    return result


@pytest.mark.parametrize("swap", [False, True])
def test_band_ripple_in_the_table_state(swap):
    first = {1700: 15.0, 1900: 16.2, 2100: 17.0, 2200: 10.0, 2300: 16.9, 2500: 16.0, 2700: 15.4}
    second = {1700: 16.5, 1900: 16.8, 2100: 16.1, 2200: 9.0, 2300: 15.0, 2500: 14.0, 2700: 13.0}
    low, high = (second, first) if swap else (first, second)
    levels = {}
    for mhz in BAND_MHZ:
        levels[(mhz, 1)] = low[mhz]
        levels[(mhz, 0)] = high[mhz]
    figures = measure.band_figures(band_set(levels), LOAD)

    table = {mhz: low[mhz] if mhz <= LOW_BAND_TOP else high[mhz] for mhz in BAND_MHZ}
    ripple = [table[mhz] for mhz in measure.BAND_RIPPLE_MHZ]
    assert figures["ripple_db"] == pytest.approx(max(ripple) - min(ripple), abs=1e-9)
    assert figures["ripple_db"] == pytest.approx(4.0 if not swap else 1.8, abs=1e-9)
    for mhz in BAND_MHZ:
        assert figures[f"table_{mhz}_dbm"] == pytest.approx(table[mhz], abs=1e-9)
        assert figures[f"table_{mhz}_state"] == (1 if mhz <= LOW_BAND_TOP else 0)
        assert figures[f"p_{mhz}_s1_dbm"] == pytest.approx(low[mhz], abs=1e-9)
        assert figures[f"p_{mhz}_s0_dbm"] == pytest.approx(high[mhz], abs=1e-9)


def test_band_efficiency_per_point():
    levels = {(mhz, state): 16.0 for mhz in BAND_MHZ for state in (0, 1)}
    points = band_set(levels)
    points = [measure.Measurement(m.window, m.phasor, 0.2 if m.window.state == 0 else 0.1, m.vddl_w)
              for m in points]
    figures = measure.band_figures(points, LOAD)
    output_w = 1e-3 * 10 ** 1.6
    assert figures["de_2200_s0_pct"] == pytest.approx(100 * output_w / 0.2, rel=1e-9)
    assert figures["de_2200_s1_pct"] == pytest.approx(100 * output_w / 0.1, rel=1e-9)
    assert points[0].window.check_of is None
    points[0] = measure.Measurement(points[0].window, points[0].phasor, 0.0, 0.01)
    with pytest.raises(measure.MeasureError, match="not positive"):
        measure.band_figures(points, LOAD)


def test_band_needs_the_table_state_only():
    levels = {(mhz, 1 if mhz <= LOW_BAND_TOP else 0): 16.0 for mhz in BAND_MHZ}
    assert measure.band_figures(band_set(levels), LOAD)["ripple_db"] == pytest.approx(0.0, abs=1e-9)
    del levels[(2500, 0)]
    levels[(2500, 1)] = 16.0
    with pytest.raises(measure.MeasureError, match="no window in the band table's state at 2500 MHz"):
        measure.band_figures(band_set(levels), LOAD)
    del levels[(2500, 1)]
    with pytest.raises(measure.MeasureError, match="no code-255 window at 2500 MHz"):
        measure.band_figures(band_set(levels), LOAD)


def table_levels(level=16.0):
    return {(mhz, 1 if mhz <= LOW_BAND_TOP else 0): level for mhz in BAND_MHZ}


def test_band_settling_known_answer():
    # The output falls from amplitude 1.0 to 0.9 at 2700 MHz, a change of 20 log10(0.9) dB
    levels = table_levels(dbm_of(1.0))
    figures = measure.band_figures(band_set(levels, late={(2700, 0): dbm_of(0.9)}), LOAD)
    assert figures["settle_2700_s0_db"] == pytest.approx(20 * math.log10(0.9), abs=1e-9)
    assert figures["settle_2700_s0_db"] < 0
    assert figures["settle_1700_s1_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["settle_db"] == pytest.approx(-20 * math.log10(0.9), abs=1e-9)
    # The measured window, not the check window, sets the point's output
    assert figures["p_2700_s0_dbm"] == pytest.approx(dbm_of(1.0), abs=1e-9)
    assert figures["table_2700_dbm"] == pytest.approx(dbm_of(1.0), abs=1e-9)


@pytest.mark.parametrize("swap", [False, True])
def test_band_settling_picks_the_largest_change(swap):
    # A fall of 0.3 dB and a rise of 0.5 dB, on either point
    changes = {(1700, 1): -0.3, (2700, 0): 0.5}
    if swap:
        changes = {(1700, 1): 0.5, (2700, 0): -0.3}
    levels = table_levels()
    late = {key: levels[key] + change for key, change in changes.items()}
    figures = measure.band_figures(band_set(levels, late=late), LOAD)
    assert figures["settle_db"] == pytest.approx(0.5, abs=1e-9)
    for (mhz, state), change in changes.items():
        assert figures[f"settle_{mhz}_s{state}_db"] == pytest.approx(change, abs=1e-9)


def test_band_settling_needs_every_check():
    points = [m for m in band_set(table_levels()) if m.window.name != "c255_s0_2500_late"]
    with pytest.raises(measure.MeasureError, match="window c255_s0_2500 has no check window"):
        measure.band_figures(points, LOAD)


def test_band_other_state_points():
    levels = {(2300, 0): 17.0, (2500, 1): 15.5}
    figures = measure.band_other_figures(band_set(levels, late={(2500, 1): 15.4}), LOAD)
    assert figures["p_2300_s0_dbm"] == pytest.approx(17.0, abs=1e-9)
    assert figures["p_2500_s1_dbm"] == pytest.approx(15.5, abs=1e-9)
    assert figures["settle_db"] == pytest.approx(0.1, abs=1e-9)
    assert "ripple_db" not in figures
    levels[(2700, 0)] = 16.0
    with pytest.raises(measure.MeasureError, match="c255_s0_2700 is in the band table's state"):
        measure.band_other_figures(band_set(levels), LOAD)


def test_check_windows_only_in_band_benches():
    points = band_set(table_levels())
    with pytest.raises(measure.MeasureError, match="only the band benches read"):
        measure.channel_figures(points, LOAD)
    with pytest.raises(measure.MeasureError, match="only the band benches read"):
        measure.dnl_figures(points, LOAD)


# Command line, whole benches

def channel_plan(state=1):
    phasors = staircase(np.full(16, 0.11), angle_deg=30.0)
    plan = [{"name": f"c{code}_s{state}", "file": "channel.dat", "code": code, "state": state,
             "phasor": phasor, "vddh_a": 0.05 + 0.0005 * code}
            for code, phasor in zip(measure.STAIRCASE_CODES, phasors)]
    plan.append({"name": f"c255_s{1 - state}", "file": "channel.dat", "code": 255,
                 "state": 1 - state, "phasor": phasors[-1] * 0.8, "vddh_a": 0.15, "serving": False})
    return plan, phasors


def test_cli_channel(tmp_path):
    plan, phasors = channel_plan()
    schedule = write_run(tmp_path, "channel", plan)
    figures = figures_of(run_cli("channel", "--schedule", schedule, "--dir", tmp_path))

    full = abs(phasors[-1])
    full_power = full ** 2 / (2 * LOAD)
    vddh_full = 2.0 * (0.05 + 0.0005 * 255)
    assert figures["pout_dbm"] == pytest.approx(dbm_of(full), abs=0.01)
    assert figures["de_pct"] == pytest.approx(100 * full_power / vddh_full, rel=3e-3)
    assert figures["ptotal_mw"] == pytest.approx(1e3 * (vddh_full + 1.2 * 0.01), rel=1e-6)
    assert figures["pvddh_mw"] == pytest.approx(1e3 * vddh_full, rel=1e-6)
    assert figures["pvddl_mw"] == pytest.approx(12.0, rel=1e-6)
    assert figures["code0_dbc"] == pytest.approx(20 * math.log10(abs(phasors[0]) / full), abs=0.05)
    assert figures["step_ratio_min"] == pytest.approx(1.0, abs=0.01)
    assert figures["pout_128_dbm"] == pytest.approx(dbm_of(abs(phasors[8])), abs=0.01)


def test_cli_default_paths(tmp_path):
    plan, _ = channel_plan(state=0)
    data = tmp_path / "run"
    stimulus = tmp_path / "benches" / "stimulus"
    data.mkdir()
    stimulus.mkdir(parents=True)
    shutil.move(write_run(data, "channel", plan), stimulus / "channel.json")
    figures = figures_of(run_cli("channel", cwd=tmp_path, signoff_dir=data))
    assert "pout_dbm" in figures and "pout_240_dbm" in figures


@pytest.mark.parametrize("vcas_name", ["v(vcas)", "v(xdut.vcas)"])
def test_cli_dnl(tmp_path, vcas_name):
    phasors = clean_phasors(angle_deg=20.0)
    phasors[207] = phasors[208] - 1.3 * LSB * cmath.exp(1j * math.radians(20.0))
    plan = [{"name": f"c{code}", "file": "dnl.dat", "code": code, "state": 1, "phasor": phasor,
             "vcas": 0.8 + (0.02 if code == 96 else 0.0)}
            for code, phasor in phasors.items()]
    schedule = write_run(tmp_path, "dnl", plan, vcas_name=vcas_name)
    figures = figures_of(run_cli("dnl", "--schedule", schedule, "--dir", tmp_path))
    assert figures["dnl_max_lsb"] == pytest.approx(0.3, abs=0.01)
    assert figures["dnl_worst_code"] == 208
    assert figures["vcas_pair_mv"] == pytest.approx(20.0, abs=1e-6)


def write_band_run(folder, bench, points, offset_s=15e-9, settle_cycles=4, cycles=2, points_per_cycle=60):
    """One data file a point: a tone whose amplitude moves from first to late.

    points maps (MHz, state) to (first, late) amplitudes. The measured window
    starts after settle_cycles, the check window offset_s later, and the
    amplitude steps half way between them.
    """
    folder = Path(folder)
    windows = []
    for index, ((mhz, state), (first, late)) in enumerate(points.items()):
        carrier = mhz * 1e6
        period = 1.0 / carrier
        start = settle_cycles * period
        check = start + math.ceil(offset_s * carrier - 1e-9) * period
        stop = check + (cycles + 1) * period
        time = jittered_time(0.0, stop, period / points_per_cycle, seed=index + 1)
        amplitude = np.where(time < (start + cycles * period + check) / 2, first, late)
        columns = {name: np.zeros_like(time) for name in COLUMNS}
        columns.update({"time": time, "v(out)": amplitude * np.cos(2 * np.pi * carrier * time),
                        "v(vddh)": np.full_like(time, 2.0), "i(vvddh)": np.full_like(time, -0.1),
                        "v(vddl)": np.full_like(time, 1.2), "i(vvddl)": np.full_like(time, -0.01)})
        file = f"{bench}_{index + 1}.dat"
        write_data(folder / file, columns)
        common = {"file": file, "code": 255, "state": state, "carrier_hz": carrier, "cycles": cycles,
                  "serving": state == (1 if mhz <= LOW_BAND_TOP else 0)}
        windows.append({"name": f"f{mhz}_s{state}", **common, "start_s": start})
        windows.append({"name": f"f{mhz}_s{state}_late", **common, "start_s": check,
                        "check_of": f"f{mhz}_s{state}"})
    schedule = folder / f"{bench}.json"
    schedule.write_text(json.dumps({"bench": bench, "load_ohm": LOAD, "windows": windows}, indent=1))
    return schedule


def test_cli_band(tmp_path):
    points = {}
    for index, mhz in enumerate(BAND_MHZ):
        state = 1 if mhz <= LOW_BAND_TOP else 0
        points[(mhz, state)] = (1.5 + 0.05 * index * (1 if state else -1),) * 2
    # At 2700 MHz the output is still falling: 1.2 in the measured window, 1.1 in the check
    points[(2700, 0)] = (1.2, 1.1)
    schedule = write_band_run(tmp_path, "band", points)
    figures = figures_of(run_cli("band", "--schedule", schedule, "--dir", tmp_path))
    assert figures["table_1700_dbm"] == pytest.approx(dbm_of(1.5), abs=0.01)
    assert figures["table_2700_state"] == 0
    assert figures["p_2700_s0_dbm"] == pytest.approx(dbm_of(1.2), abs=0.01)
    assert figures["ripple_db"] == pytest.approx(dbm_of(1.7) - dbm_of(1.2), abs=0.01)
    assert figures["settle_2700_s0_db"] == pytest.approx(20 * math.log10(1.1 / 1.2), abs=0.01)
    assert figures["settle_2100_s1_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["settle_db"] == pytest.approx(-20 * math.log10(1.1 / 1.2), abs=0.01)


def test_cli_band_other(tmp_path):
    schedule = write_band_run(tmp_path, "band_other", {(2300, 0): (1.4, 1.4), (2500, 1): (1.3, 1.32)})
    figures = figures_of(run_cli("band_other", "--schedule", schedule, "--dir", tmp_path))
    assert figures["p_2300_s0_dbm"] == pytest.approx(dbm_of(1.4), abs=0.01)
    assert figures["p_2500_s1_dbm"] == pytest.approx(dbm_of(1.3), abs=0.01)
    assert figures["settle_db"] == pytest.approx(20 * math.log10(1.32 / 1.3), abs=0.01)


def band_schedule_entries(tmp_path):
    schedule = write_band_run(tmp_path, "band_other", {(2300, 0): (1.4, 1.4), (2500, 1): (1.3, 1.3)})
    return schedule, json.loads(schedule.read_text())


@pytest.mark.parametrize("change, fragments", [
    (lambda w: w[1].update(start_s=w[0]["start_s"] + 14.9e-9), ["f2300_s0_late", "less than 15 ns"]),
    (lambda w: w[1].update(check_of="f2300_s9"), ["f2300_s0_late", "check_of names no window (f2300_s9)"]),
    (lambda w: w[1].update(check_of=""), ["check_of must name a window"]),
    (lambda w: w[3].update(check_of="f2300_s0_late"), ["f2500_s1_late", "itself a check window"]),
    (lambda w: w[1].update(state=1), ["f2300_s0_late", "state differs from that of f2300_s0"]),
    (lambda w: w[3].update(file="band_other_1.dat"), ["f2500_s1_late", "file differs from that of f2500_s1"]),
    (lambda w: w.append(dict(w[1], name="f2300_s0_again")), ["f2300_s0 has more than one check window"]),
    (lambda w: w.pop(3), ["window f2500_s1 has no check window"]),
])
def test_bad_check_window(tmp_path, change, fragments):
    schedule, content = band_schedule_entries(tmp_path)
    change(content["windows"])
    schedule.write_text(json.dumps(content))
    expect_failure(run_cli("band_other", "--schedule", schedule, "--dir", tmp_path), *fragments)


# Bad inputs

def expect_failure(result, *fragments):
    assert result.returncode != 0, result.stdout
    assert result.stdout == ""
    for fragment in fragments:
        assert fragment in result.stderr, result.stderr


def case_run(tmp_path, name):
    """Schedule one window on a data file in tmp_path."""
    schedule = tmp_path / "channel.json"
    window = {"name": "c255_s1", "file": name, "code": 255, "state": 1,
              "carrier_hz": CARRIER, "start_s": 0.0, "cycles": 1, "serving": True}
    schedule.write_text(json.dumps({"bench": "channel", "load_ohm": LOAD, "windows": [window]}))
    return run_cli("channel", "--schedule", schedule, "--dir", tmp_path)


def test_bad_missing_file(tmp_path):
    plan, _ = channel_plan()
    schedule = write_run(tmp_path, "channel", plan)
    (tmp_path / "channel.dat").unlink()
    expect_failure(run_cli("channel", "--schedule", schedule, "--dir", tmp_path),
                   "channel.dat", "not found")


@pytest.mark.parametrize("case, fragments", [
    ("missing_column.dat", ["missing_column.dat:1:", "missing column i(vvddl)"]),
    ("garbled_row.dat", ["garbled_row.dat:5:", "non-numeric", "2.0000x000e+00"]),
    ("short_row.dat", ["short_row.dat:6:", "4 values", "6 columns"]),
    ("nan_value.dat", ["nan_value.dat:7:", "v(out) is nan"]),
    ("time_stalls.dat", ["time_stalls.dat:8:", "does not rise"]),
    ("empty.dat", ["empty.dat", "empty file"]),
])
def test_bad_data_file(tmp_path, case, fragments):
    shutil.copy(CASES / case, tmp_path / case)
    expect_failure(case_run(tmp_path, case), *fragments)


def test_bad_header_without_names(tmp_path):
    lines = (CASES / "short.dat").read_text().splitlines()[1:]
    (tmp_path / "nonames.dat").write_text("\n".join(lines) + "\n")
    expect_failure(case_run(tmp_path, "nonames.dat"), "nonames.dat:1:", "wr_vecnames")


def test_bad_repeated_time_column(tmp_path):
    lines = (CASES / "short.dat").read_text().splitlines()
    header = lines[0].split()
    body = [row.split() for row in lines[1:]]
    (tmp_path / "twotimes.dat").write_text(
        " ".join(header + ["time"]) + "\n" + "\n".join(" ".join(row + [row[0]]) for row in body) + "\n")
    expect_failure(case_run(tmp_path, "twotimes.dat"), "column time appears more than once",
                   "wr_singlescale")


def test_bad_window_outside_data(tmp_path):
    shutil.copy(CASES / "short.dat", tmp_path / "short.dat")
    result = run_cli("channel", "--schedule", CASES / "outside.json", "--dir", tmp_path)
    expect_failure(result, "window c255_s1", "outside", "short.dat")


def test_bad_window_before_data(tmp_path):
    plan, _ = channel_plan()
    schedule = write_run(tmp_path, "channel", plan)
    content = json.loads(schedule.read_text())
    content["windows"][3]["start_s"] = -1e-9
    schedule.write_text(json.dumps(content))
    expect_failure(run_cli("channel", "--schedule", schedule, "--dir", tmp_path),
                   f"window {content['windows'][3]['name']}", "outside")


def test_bad_missing_code(tmp_path):
    plan, _ = channel_plan()
    plan = [entry for entry in plan if entry["code"] != 224]
    schedule = write_run(tmp_path, "channel", plan)
    expect_failure(run_cli("channel", "--schedule", schedule, "--dir", tmp_path),
                   "no window at code 224 in state 1")


def test_bad_missing_dnl_carry(tmp_path):
    plan = [{"name": f"c{code}", "file": "dnl.dat", "code": code, "state": 0, "phasor": phasor}
            for code, phasor in clean_phasors().items() if code != 127]
    schedule = write_run(tmp_path, "dnl", plan)
    expect_failure(run_cli("dnl", "--schedule", schedule, "--dir", tmp_path),
                   "no window at code 127 in state 0")


def test_bad_missing_band_point(tmp_path):
    points = {(mhz, state): (1.5, 1.5) for mhz in BAND_MHZ for state in (0, 1) if mhz != 1900}
    schedule = write_band_run(tmp_path, "band", points, points_per_cycle=30)
    expect_failure(run_cli("band", "--schedule", schedule, "--dir", tmp_path),
                   "no code-255 window at 1900 MHz")


def test_bad_serving_flag(tmp_path):
    plan, _ = channel_plan()
    schedule = write_run(tmp_path, "channel", plan)
    text = json.loads(schedule.read_text())
    text["windows"][0]["serving"] = "yes"
    schedule.write_text(json.dumps(text))
    expect_failure(run_cli("channel", "--schedule", schedule, "--dir", tmp_path),
                   "serving must be true or false")
    del text["windows"][0]["serving"]
    schedule.write_text(json.dumps(text))
    expect_failure(run_cli("channel", "--schedule", schedule, "--dir", tmp_path),
                   "serving must be true or false")


def test_bad_schedule_for_other_bench(tmp_path):
    plan, _ = channel_plan()
    schedule = write_run(tmp_path, "channel", plan)
    expect_failure(run_cli("dnl", "--schedule", schedule, "--dir", tmp_path),
                   "bench 'channel'", "not 'dnl'")


def test_bad_no_data_folder():
    expect_failure(run_cli("band"), "give --dir or set SIGNOFF_DIR")




# vcas step

def vcas_waves(tmp_path, dip_v, step_s=10e-9, settle_s=1e-9):
    """vcas at 1.5 V with a dip of dip_v starting at step_s and recovering in settle_s."""
    time = np.linspace(0.0, 20e-9, 4001)
    vcas = 1.5 - dip_v * np.clip((time - step_s) / 0.2e-9, 0.0, 1.0) * np.exp(-np.clip(time - step_s, 0.0, None) / settle_s)
    path = tmp_path / "step.dat"
    columns = {name: 0.0 * time for name in COLUMNS}
    columns.update({"time": time, "v(xdut.vcas)": vcas})
    write_data(path, columns)
    return measure.read_waveforms(path)


@pytest.mark.parametrize("dip", [0.030, 0.002])
def test_vcas_step_known_sag(tmp_path, dip):
    waves = vcas_waves(tmp_path, dip)
    sag = measure.vcas_step_mv(waves, 9.5e-9, 10e-9, 12e-9)
    assert sag == pytest.approx(1e3 * dip * math.exp(-0.2), rel=0.05)


def test_vcas_step_rise_reads_negative(tmp_path):
    waves = vcas_waves(tmp_path, -0.010)
    assert measure.vcas_step_mv(waves, 9.5e-9, 10e-9, 12e-9) < -5.0


def test_vcas_step_outside_run(tmp_path):
    waves = vcas_waves(tmp_path, 0.030)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.vcas_step_mv(waves, 19e-9, 19.5e-9, 21e-9)


def test_vcas_step_record(tmp_path):
    path = tmp_path / "channel.json"
    path.write_text(json.dumps({"vcas_step": {"file": "channel.dat", "before_s": 1e-9, "step_s": 2e-9, "stop_s": 3e-9}}))
    assert measure.load_vcas_step(path) == ("channel.dat", [1e-9, 2e-9, 3e-9])


@pytest.mark.parametrize("record", [None, {"before_s": 1e-9, "step_s": 2e-9, "stop_s": 3e-9},
                                    {"file": "a.dat", "before_s": 2e-9, "step_s": 1e-9, "stop_s": 3e-9},
                                    {"file": "a.dat", "before_s": 1e-9, "step_s": "x", "stop_s": 3e-9}])
def test_bad_vcas_step_record(tmp_path, record):
    path = tmp_path / "channel.json"
    path.write_text(json.dumps({"vcas_step": record} if record else {"windows": []}))
    with pytest.raises(measure.MeasureError):
        measure.load_vcas_step(path)
