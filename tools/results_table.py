#!/usr/bin/env python3
"""Brovane results table from a signoff report"""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "sf_cold")
ITEM_STATUS = {"pass": "met", "fail": "missed", "error": "error"}

# signoff sees only what the channel command prints, so the figures that the command
# computes with the real-number model are named here.
MODEL_FIGURES = {
    "channel.model_error_db": "model against transistors",
    "channel.evm_db": "model",
    "channel.lsb_weight_err_lsb": "model table",
}

SCHEMATIC_NOTE = re.compile(r"(.+): simulated from the SPICE netlist, with no layout extracted")
COMMANDS_NOTE = re.compile(r"the project's own commands, whose figures are taken as printed: (.+)")
NO_CORNER_NOTE = re.compile(r"commands that simulate no corner: (.+)")
STRETCH_NOTE = re.compile(r"stretch row (\S+), ([^:]+): .*")
EXTRACTED_LINE = re.compile(r"^\* (\S+), extracted by ", re.M)
SUBCKT_LINE = re.compile(r"^\.subckt\s+(\S+)", re.M | re.I)


class TableError(Exception):
    pass


def progress(text):
    print(f"results_table: {text}", file=sys.stderr)


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    unit = spec.get("unit", "")
    return " and ".join(parts) + (f" {unit}" if unit else "")


def cell_text(values):
    """Up to two values as they are, more as their range."""
    if len(values) <= 2:
        return ", ".join(f"{value:.4g}" for value in values)
    return f"{min(values):.4g} to {max(values):.4g} ({len(values)} values)"


def read_specs(paths):
    specs = []
    for path in paths:
        with open(path, "rb") as handle:
            specs.extend(tomllib.load(handle).get("spec", []))
    if not specs:
        raise TableError("no [[spec]] rows")
    for spec in specs:
        if not isinstance(spec.get("name"), str) or not isinstance(spec.get("figure"), str):
            raise TableError(f"a [[spec]] row lacks its name or figure: {spec}")
    return specs


def read_report(run):
    path = run / "report.json"
    if not path.is_file():
        raise TableError(f"{path}: not found")
    try:
        report = json.loads(path.read_text(encoding="utf-8"))
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or "verdict" not in report:
        raise TableError(f"{path}: no verdict, so not a signoff report")
    spec = report.get("checks", {}).get("spec") if isinstance(report.get("checks"), dict) else None
    if not isinstance(spec, dict):
        raise TableError(f"{path}: no spec check in the report (verdict {report['verdict']}, not run: "
                         f"{', '.join(report.get('not_run', [])) or 'nothing'})")
    if not isinstance(spec.get("items"), list) or not isinstance(spec.get("notes"), list):
        raise TableError(f"{path}: the spec check has no items or notes")
    return spec


def verdicts(spec):
    """Status of each row, as signoff gave it: items for binding rows, notes for stretch rows."""
    found = {}
    for item in spec["items"]:
        if not isinstance(item, dict) or "name" not in item or item.get("status") not in ITEM_STATUS:
            raise TableError(f"spec item without a known status: {item}")
        found[item["name"]] = "open" if "pending" in item else ITEM_STATUS[item["status"]]
    for note in spec["notes"]:
        match = STRETCH_NOTE.fullmatch(note)
        if match:
            found[match[1]] = f"{match[2]} (stretch)"
    return found


def listed(names, note):
    if re.search(r" and \d+ more$", names):
        raise TableError(f"signoff's note lists only some names: {note!r}")
    return names


def read_notes(spec):
    schematic, commands, no_corner = [], set(), ""
    for note in spec["notes"]:
        if match := SCHEMATIC_NOTE.fullmatch(note):
            schematic += [cell for cell in listed(match[1], note).split(", ") if cell not in schematic]
        elif match := COMMANDS_NOTE.fullmatch(note):
            commands.update(listed(match[1], note).split(", "))
        elif match := NO_CORNER_NOTE.fullmatch(note):
            no_corner = listed(match[1], note)
    return schematic, commands, no_corner


def read_values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise TableError(f"{path}: not found")
    values = {}
    with open(path, newline="", encoding="utf-8") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise TableError(f"{path}: expected the columns row, where, value and netlist")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: row {line['row']} at {line['where']} has value {line['value']!r}") from None
            corner = (line["where"] or "").split(" ")[0].rstrip(",")
            if corner not in CORNERS:
                raise TableError(f"{path}: row {line['row']} is at {line['where']!r}, which names no corner of the table")
            row = values.setdefault(line["row"], {"corners": {}, "netlists": set()})
            row["corners"].setdefault(corner, []).append(value)
            row["netlists"].add(line["netlist"])
    return values


def bench_cells(run, bench):
    """Cells that signoff supplied to a bench's runs, and those of them it took from a layout."""
    defined, extracted = set(), []
    for path in sorted((run / "spec" / bench).glob("**/cells.spice")):
        text = path.read_text(encoding="utf-8", errors="replace")
        defined.update(name.lower() for name in SUBCKT_LINE.findall(text))
        extracted += [name for name in EXTRACTED_LINE.findall(text) if name not in extracted]
    return defined, extracted


def source_text(run, spec, measured, notes):
    schematic_cells, commands, no_corner = notes
    bench = spec["figure"].rpartition(".")[0]
    parts = [MODEL_FIGURES[spec["figure"]]] if spec["figure"] in MODEL_FIGURES else []

    # name the command
    if re.search(rf"(^|, ){re.escape(bench)} \(", no_corner):
        parts.append(f"command {bench}, no corners")
    elif bench in commands:
        parts.append(f"command {bench}")

    # name the netlists
    defined, extracted = bench_cells(run, bench)
    on_schematic = [cell for cell in schematic_cells if cell.lower() in defined]
    labels = measured["netlists"] if measured else set()
    if "schematic" in labels and not on_schematic:
        raise TableError(f"row {spec['name']} is on schematics, but no note names a cell of bench {bench}")
    if on_schematic and labels and "schematic" not in labels:
        raise TableError(f"row {spec['name']} is labelled {', '.join(sorted(labels))}, but bench {bench} "
                         f"holds {', '.join(on_schematic)}, which a note says are schematics")
    if extracted:
        parts.append("extracted " + ", ".join(extracted))
    if on_schematic:
        parts.append("schematic " + ", ".join(on_schematic))
    if not parts:
        raise TableError(f"row {spec['name']}: nothing in the report or bench {bench}'s cells names its source")
    return "; ".join(parts)


def table(run, specs):
    spec_check = read_report(run)
    found = verdicts(spec_check)
    notes = read_notes(spec_check)
    values = read_values(run)
    lines = ["| Row | Figure | Limit | Source | " + " | ".join(CORNERS) + " | Status |",
             "|---" * (len(CORNERS) + 5) + "|"]
    for spec in specs:
        name = spec["name"]
        if name not in found:
            raise TableError(f"row {name} has no verdict in the report")
        measured = values.get(name)
        cells = [cell_text(measured["corners"].get(corner, [])) if measured else "" for corner in CORNERS]
        lines.append(f"| {name} | {spec['figure']} | {limit_text(spec)} | {source_text(run, spec, measured, notes)} | "
                     + " | ".join(cells) + f" | {found[name]} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Markdown results table of a signoff run of brovane.toml.")
    parser.add_argument("run", nargs="?", default="build/signoff/brovane", help="the run's folder, which holds report.json")
    parser.add_argument("--limits", nargs="+", default=["signoff/brovane.limits.toml", "signoff/brovane.toml"])
    arguments = parser.parse_args(argv)
    run = Path(arguments.run)
    progress(f"reading {run / 'report.json'} and {run / 'spec' / 'values.csv'}")
    try:
        text = table(run, read_specs(arguments.limits))
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"results_table: error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    progress(f"{len(text.splitlines()) - 2} rows written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
