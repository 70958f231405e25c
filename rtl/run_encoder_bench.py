#!/usr/bin/env python3
"""Brovane amplitude encoder bench and reset test"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ENCODER = ROOT / "rtl" / "amplitude_encoder.sv"
MODEL = ROOT / "model" / "brovane_model.sv"

# Each bench's name, sources (timescale first), figure and whether it reads the model table
BENCHES = [
    ("encoder_tb", [ROOT / "rtl" / "encoder_tb.sv", ENCODER, MODEL], "failures", True),
    ("encoder_reset_tb", [ROOT / "rtl" / "encoder_reset_tb.sv", ENCODER], "unknown_outputs", False),
]


class BenchError(Exception):
    pass


def progress(message):
    print(f"run_encoder_bench: {message}", file=sys.stderr, flush=True)


def run(command, log):
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            output.write(line)
            print(f"  {line.rstrip()}", file=sys.stderr, flush=True)
        return process.wait()


def read_figure(text, name):
    """The one integer printed as 'name = N' by a bench"""
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(values)}")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def run_bench(name, sources, figure, uses_model, folder, table):
    # Compile
    binary = folder / f"{name}.vvp"
    binary.unlink(missing_ok=True)
    progress(f"compiling {name}")
    command = ["iverilog", "-g2012", "-o", str(binary)] + [str(source) for source in sources]
    if run(command, folder / f"{name}_compile.log") != 0 or not binary.is_file():
        raise BenchError(f"iverilog failed on {name}; see {folder / (name + '_compile.log')}")

    # Simulate
    progress(f"running {name}")
    log = folder / f"{name}.log"
    command = ["vvp", "-n", str(binary)]
    if uses_model:
        command.append(f"+model_table={table}")
    status = run(command, log)
    if status != 0:
        raise BenchError(f"vvp exited with {status} on {name}; see {log}")
    return read_figure(log.read_text(), figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", default="model/tables/tt.table",
                        help="model table, relative to the project root (default: %(default)s)")
    args = parser.parse_args()

    table = (ROOT / args.table).resolve()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "encoder").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    progress(f"working in {folder}, model table {table}")

    # Check the table before compiling
    status = 0
    if not table.is_file():
        progress(f"error: no model table {table}")
        status = 1

    # Run both benches
    figures = {}
    for name, sources, figure, uses_model in BENCHES:
        if uses_model and status:
            progress(f"skipping {name}, which needs the model table")
            continue
        try:
            figures[figure] = run_bench(name, sources, figure, uses_model, folder, table)
        except BenchError as error:
            progress(f"error: {error}")
            status = 1

    # Print the figures read
    for figure, value in figures.items():
        print(f"{figure} = {value}")
    times = os.times()
    print(f"cpu_s = {times.user + times.system + times.children_user + times.children_system:.1f}")
    if status:
        progress("failed: a bench did not run to its figure")
    return status


if __name__ == "__main__":
    sys.exit(main())
