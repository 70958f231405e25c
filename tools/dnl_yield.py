#!/usr/bin/env python3
"""Brovane DNL yield over the mismatch seeds of one dnl run."""

import argparse
import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

DNL_LIMIT_LSB = 0.5
CARRY_CODES = tuple(16 * segment for segment in range(1, 16))
SEED_LINE = re.compile(r"^\.option\s+seed\s*=\s*(\d+)\s*$", re.MULTILINE | re.IGNORECASE)


class YieldError(Exception):
    pass


def read_seed(deck):
    """Mismatch seed of a run, from the .option line signoff writes into its deck."""
    deck = Path(deck)
    if not deck.is_file():
        raise YieldError(f"{deck}: run deck not found")
    seeds = SEED_LINE.findall(deck.read_text(encoding="utf-8", errors="replace"))
    if len(seeds) != 1:
        raise YieldError(f"{deck}: expected one .option seed line, found {len(seeds)}")
    return int(seeds[0])


def verdict(dnl_max_lsb, limit=DNL_LIMIT_LSB):
    return "pass" if dnl_max_lsb <= limit else "fail"


def summarise(rows):
    """Passing seeds, all seeds and the worst seed; an unmeasured seed counts as a failure."""
    if not rows:
        raise YieldError("no seeds")
    passed = sum(1 for row in rows if row["result"] == "pass")
    measured = [row for row in rows if row["result"] != "error"]
    worst = max(measured, key=lambda row: row["dnl_max_lsb"]) if measured else None
    return passed, len(rows), worst


def measure_sample(folder, schedule):
    seed = read_seed(folder / "run.sp")
    figures = measure.run("dnl", schedule, folder)
    return {
        "seed": seed,
        "dnl_max_lsb": figures["dnl_max_lsb"],
        "worst_code": figures["dnl_worst_code"],
        "result": verdict(figures["dnl_max_lsb"]),
        **{f"dnl_{code}": figures[f"dnl_{code}_lsb"] for code in CARRY_CODES},
    }


def sample_folders(run_dir):
    bench = Path(run_dir) / "spec" / "dnl"
    if not bench.is_dir():
        raise YieldError(f"{bench}: no dnl runs")
    folders = [path for path in bench.iterdir() if re.fullmatch(r"\w+_sample_\d+", path.name)]
    if not folders:
        raise YieldError(f"{bench}: no sample folders")
    return sorted(folders, key=lambda path: int(path.name.rsplit("_", 1)[1]))


def write_table(rows, path):
    columns = ["seed", "dnl_max_lsb", "worst_code", "result"] + [f"dnl_{code}" for code in CARRY_CODES]
    with open(path, "w", newline="", encoding="utf-8") as handle:
        handle.write("# Written by tools/dnl_yield.py (make yield) from the dnl runs at ss_cold, extracted array\n")
        writer = csv.DictWriter(handle, fieldnames=columns, restval="")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.4f}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def main(argv=None):
    parser = argparse.ArgumentParser(description="DNL yield of a dnl run over mismatch seeds.")
    parser.add_argument("run_dir", help="signoff sim output folder (make yield: build/yield)")
    parser.add_argument("table", help="CSV to write (make yield: doc/yield.csv)")
    parser.add_argument("--schedule", default=str(ROOT / "benches" / "stimulus" / "dnl.json"))
    arguments = parser.parse_args(argv)

    try:
        folders = sample_folders(arguments.run_dir)
    except YieldError as error:
        print(f"yield: error: {error}", file=sys.stderr)
        return 1

    # Measure every seed
    rows = []
    for folder in folders:
        try:
            row = measure_sample(folder, arguments.schedule)
        except (YieldError, measure.MeasureError) as error:
            print(f"yield: {folder.name}: error: {error}", file=sys.stderr)
            row = {"seed": folder.name, "result": "error"}
        else:
            print(f"yield: seed {row['seed']}: dnl_max_lsb {row['dnl_max_lsb']:.3f} at code "
                  f"{row['worst_code']}, {row['result']}", file=sys.stderr, flush=True)
        rows.append(row)
    write_table(rows, arguments.table)

    # Print the yield
    passed, total, worst = summarise(rows)
    failures = [str(row["seed"]) for row in rows if row["result"] != "pass"]
    print(f"yield_pct = {100.0 * passed / total:.1f}")
    print(f"seeds = {total}")
    print(f"failures = {total - passed}")
    if worst:
        print(f"worst_dnl_lsb = {worst['dnl_max_lsb']:.4f}")
        print(f"worst_seed = {worst['seed']}")
    print(f"yield: {passed} of {total} seeds within {DNL_LIMIT_LSB} LSB; failing seeds: "
          f"{', '.join(failures) if failures else 'none'}; table {arguments.table}", file=sys.stderr)
    errors = [row for row in rows if row["result"] == "error"]
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
