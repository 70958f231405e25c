#!/usr/bin/env python3
"""Brovane channel bench: transistors, model tables, model and EVM at one corner."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "channel.sp"
SCHEDULE = ROOT / "benches" / "stimulus" / "channel.json"
MODEL_SOURCES = (ROOT / "model" / "brovane_model.sv", ROOT / "model" / "codes_tb.sv")
EVM_SCRIPT = ROOT / "model" / "evm.py"
SEGMENT_CODES = tuple(range(0, 256, 16))
LSB_WEIGHTS = (1, 2, 4, 8)
FULL_CODE = 255


class BenchError(Exception):
    pass


def report(message):
    print(f"channel: {message}", file=sys.stderr, flush=True)


# Model table

def lsb_fractions(phasor_by_code):
    """Each LSB cell's output, A(w) - A(0), as a fraction of A(16) - A(0)."""
    for code in (0, 16) + LSB_WEIGHTS:
        if code not in phasor_by_code:
            raise BenchError(f"model table: no output at code {code}")
    reference = phasor_by_code[16] - phasor_by_code[0]
    if abs(reference) == 0.0:
        raise BenchError("model table: codes 0 and 16 give the same output")
    return {weight: (phasor_by_code[weight] - phasor_by_code[0]) / reference for weight in LSB_WEIGHTS}


def lsb_weight_error(fractions):
    """Largest gap between an LSB cell's in-phase weight, in LSB, and its binary weight."""
    worst = 0.0
    for weight in LSB_WEIGHTS:
        if weight not in fractions:
            raise BenchError(f"lsb weights: no fraction for weight {weight}")
        worst = max(worst, abs(16.0 * fractions[weight].real - weight))
    return worst


def table_text(phasor_by_code, corner, view, carrier_hz, load_ohm, state):
    for code in SEGMENT_CODES:
        if code not in phasor_by_code:
            raise BenchError(f"model table: no output at code {code}")
    fractions = lsb_fractions(phasor_by_code)
    lines = [
        "# Brovane model table, written by benches/channel.py from the channel run",
        "# segment: code, output phasor at the load (V peak, real and imaginary)",
        "# lsb: weight, (A(w) - A(0)) / (A(16) - A(0)) (real and imaginary)",
        f"corner {corner}",
        f"view {view}",
        f"carrier_hz {carrier_hz:.6g}",
        f"load_ohm {load_ohm:.6g}",
        f"state {state}",
    ]
    for code in SEGMENT_CODES:
        value = phasor_by_code[code]
        lines.append(f"segment {code} {value.real:.9e} {value.imag:.9e}")
    for weight in LSB_WEIGHTS:
        value = fractions[weight]
        lines.append(f"lsb {weight} {value.real:.9e} {value.imag:.9e}")
    return "\n".join(lines) + "\n"


# Model output

def read_model_codes(path):
    """Rows of code, real, imaginary and dBm that model/codes_tb.sv writes."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: model output not found")
    rows = {}
    for number, line in enumerate(path.read_text(encoding="utf-8").splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            code = int(fields[0])
            values = [float(field) for field in fields[1:]]
        except (ValueError, IndexError):
            raise BenchError(f"{path}:{number}: unreadable row {line!r}") from None
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: expected code, re, im and dBm, got {line!r}")
        if code in rows:
            raise BenchError(f"{path}:{number}: code {code} appears twice")
        rows[code] = complex(values[0], values[1])
    missing = [code for code in range(256) if code not in rows]
    if missing:
        raise BenchError(f"{path}: no model output at code {missing[0]} ({len(missing)} codes missing)")
    return rows


def model_error_db(model_phasor, measured_phasor):
    """Full-code output power of the model against the transistors, in dB."""
    if abs(measured_phasor) == 0.0 or abs(model_phasor) == 0.0:
        raise BenchError("model error: zero output at full code")
    return abs(20.0 * math.log10(abs(model_phasor) / abs(measured_phasor)))


# Runs

def run_checked(command, log, cwd):
    report(f"running {' '.join(str(part) for part in command[:2])} (log {log.name})")
    with open(log, "w", encoding="utf-8") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(encoding="utf-8", errors="replace").splitlines()[-15:]
        raise BenchError(f"{command[0]} exited with {result.returncode}:\n" + "\n".join(tail))


def simulate(folder, header, netlist):
    deck = DECK.read_text(encoding="utf-8")
    for token, value in (("@HEADER@", header), ("@NETLIST@", netlist), ("@DIR@", folder)):
        if token not in deck:
            raise BenchError(f"{DECK}: no {token} to fill in")
        deck = deck.replace(token, str(value))
    run_deck = folder / "channel.sp"
    run_deck.write_text(deck, encoding="utf-8")

    # Run from the root, where the deck's own includes lie
    run_checked(["ngspice", "-b", str(run_deck)], folder / "ngspice.log", ROOT)
    log = (folder / "ngspice.log").read_text(encoding="utf-8", errors="replace")
    if re.search(r"^\s*(Error|ERROR)\b", log, re.MULTILINE) or "simulation(s) aborted" in log:
        raise BenchError("ngspice reported an error; see ngspice.log")


def run_model(folder, table):
    binary = folder / "codes_tb.vvp"
    codes = folder / "model_codes.txt"
    run_checked(["iverilog", "-g2012", "-o", str(binary), *map(str, MODEL_SOURCES)], folder / "iverilog.log", folder)
    run_checked(["vvp", "-n", str(binary), f"+model_table={table}", f"+model_codes={codes}"], folder / "vvp.log", folder)
    return codes


def run_evm(folder, codes):
    log = folder / "evm.log"
    run_checked([sys.executable, str(EVM_SCRIPT), str(codes)], log, folder)
    match = re.search(r"^evm_db = (\S+)$", log.read_text(encoding="utf-8"), re.MULTILINE)
    if not match:
        raise BenchError(f"{log}: no evm_db line")
    value = float(match.group(1))
    if not math.isfinite(value):
        raise BenchError(f"{log}: evm_db is {value}")
    return value


def netlist_view(text):
    """extracted when signoff supplied every drawn block from its layout."""
    drawn = [re.search(rf"^\* {cell}, extracted\b", text, re.MULTILINE)
             for cell in ("cell_array", "tertiary_switch", "trap_switch")]
    return "extracted" if all(drawn) else "schematic"


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def bench(folder, header, netlist, corner, view, simulate_first=True):
    if simulate_first:
        simulate(folder, header, netlist)

    # Measure the transistors
    load_ohm, windows = measure.load_schedule(SCHEDULE, "channel")
    measurements = measure.measure_all(windows, folder, report)
    figures = measure.channel_figures(measurements, load_ohm)
    state = measure.staircase_state(measurements, "channel")
    staircase = {m.window.code: m for m in measurements if m.window.state == state}
    phasor_by_code = {code: m.phasor for code, m in staircase.items()}
    carrier_hz = staircase[0].window.carrier_hz

    # Measure the vcas sag at the step from code 0 to 255
    step_file, step_times = measure.load_vcas_step(SCHEDULE)
    waves = measure.read_waveforms(folder / step_file)
    figures["vcas_step_mv"] = measure.vcas_step_mv(waves, *step_times)

    # Write the model table
    table = folder / "model.table"
    table.write_text(table_text(phasor_by_code, corner, view, carrier_hz, load_ohm, state), encoding="utf-8")
    fractions = lsb_fractions(phasor_by_code)
    for weight in LSB_WEIGHTS:
        figures[f"lsb{weight}_weight_lsb"] = 16.0 * fractions[weight].real
    figures["lsb_weight_err_lsb"] = lsb_weight_error(fractions)

    # Run the model and the EVM
    codes = run_model(folder, table)
    model = read_model_codes(codes)
    if FULL_CODE not in phasor_by_code:
        raise BenchError(f"channel: no transistor output at code {FULL_CODE} in state {state}")
    figures["model_pout_dbm"] = measure.dbm(measure.power_w(model[FULL_CODE], load_ohm))
    figures["model_error_db"] = model_error_db(model[FULL_CODE], phasor_by_code[FULL_CODE])
    figures["evm_db"] = run_evm(folder, codes)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Brovane channel bench, run by signoff as a command.")
    parser.add_argument("--measure-only", action="store_true",
                        help="measure the channel.dat already in $SIGNOFF_DIR, without ngspice")
    arguments = parser.parse_args(argv)
    try:
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set; run it through signoff")
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        view = netlist_view(netlist.read_text(encoding="utf-8"))
        figures = bench(folder, Path(os.environ["SIGNOFF_HEADER"]).resolve(), netlist,
                        os.environ["SIGNOFF_CORNER"], view, not arguments.measure_only)
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"channel: error: {error}", file=sys.stderr)
        return 1

    report("pout, de, code0, ptotal, de128 and step ratio from the transistors; "
           "model_pout_dbm, model_error_db and evm_db from the model")
    for name, value in figures.items():
        print(f"{name} = {measure.format_value(value)}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
