#!/usr/bin/env python3
"""Brovane results table from a signoff run"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "sf_cold")
SOURCES = {
    "channel.model_error_db": "model against extracted",
    "channel.evm_db": "model",
    "channel.lsb_weight_err_lsb": "model table (extracted)",
    "encoder.failures": "RTL and model in Icarus",
    "encoder.unknown_outputs": "RTL in Icarus",
    "flow.setup_slack_ns": "routed encoder",
    "flow.hold_slack_ns": "routed encoder",
    "flow.drc_violations": "routed encoder",
}


class TableError(Exception):
    pass


def corner_of(where):
    """Corner of a values.csv place, which may carry a sample or a sweep point after it."""
    matches = [corner for corner in CORNERS if where == corner or where.startswith(corner + " ")
               or where.startswith(corner + "_")]
    if len(matches) != 1:
        raise TableError(f"place {where!r} names no single corner")
    return matches[0]


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    unit = spec.get("unit", "")
    return " and ".join(parts) + (f" {unit}" if unit else "")


def holds(spec, value):
    return ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])


def cell_text(spec, values):
    """Up to two values as they are, more as the worst of them."""
    if len(values) <= 2:
        return ", ".join(f"{value:.4g}" for value in values)
    worst = min(values) if "min" in spec and "max" not in spec else max(values)
    return f"{worst:.4g} (worst of {len(values)})"


def read_specs(paths):
    specs = []
    for path in paths:
        with open(path, "rb") as handle:
            specs.extend(tomllib.load(handle).get("spec", []))
    if not specs:
        raise TableError("no [[spec]] rows")
    return specs


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: not found")
    values = {}
    with open(path, newline="", encoding="utf-8") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: expected the columns row, where and value")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: row {line['row']} at {line['where']} has value {line['value']!r}") from None
            values.setdefault(line["row"], {}).setdefault(corner_of(line["where"]), []).append(value)
    return values


def table(specs, values, pending):
    lines = ["| Row | Figure | Limit | Source | " + " | ".join(CORNERS) + " | Status |",
             "|---" * (len(CORNERS) + 5) + "|"]
    for spec in specs:
        found = values.get(spec["name"])
        if not found:
            raise TableError(f"row {spec['name']} has no value in the run")
        cells = [cell_text(spec, found.get(corner, [])) for corner in CORNERS]
        every = [value for corner_values in found.values() for value in corner_values]
        status = "met" if all(holds(spec, value) for value in every) else "missed"
        if spec.get("stretch"):
            status += " (stretch)"
        elif status == "missed" and spec["name"] in pending:
            status = "open"
        source = SOURCES.get(spec["figure"], "extracted")
        name = spec["name"]
        lines.append(f"| {name} | {spec['figure']} | {limit_text(spec)} | {source} | " + " | ".join(cells)
                     + f" | {status} |")
    return "\n".join(lines) + "\n"


def pending_rows(path):
    rows = set()
    for line in Path(path).read_text(encoding="utf-8").splitlines():
        key = line.split()[0] if line.strip() and not line.startswith("#") else ""
        if key.count(":") == 2 and ":spec:" in key:
            rows.add(key.split(":")[2])
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Markdown results table of a signoff run of brovane.toml.")
    parser.add_argument("values", help="the run's spec/values.csv")
    parser.add_argument("--limits", nargs="+", default=["signoff/brovane.limits.toml", "signoff/brovane.toml"])
    parser.add_argument("--pending", default="signoff/pending")
    arguments = parser.parse_args(argv)
    try:
        text = table(read_specs(arguments.limits), read_values(arguments.values), pending_rows(arguments.pending))
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"results_table: error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
