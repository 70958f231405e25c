#!/usr/bin/env python3
# Merge the parallel fingers of an extracted netlist

import argparse
import re
import sys
from pathlib import Path

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$")
DEVICE_KEYS = ("w", "l", "ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"{where}: cannot read the value '{text}'")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_device(line, where):
    """One MOS instance as (name, drain, gate, source, bulk, model, parameters)."""
    fields = line.split()
    if len(fields) < 6:
        raise MergeError(f"{where}: a device needs four nets and a model: {line.strip()}")
    name, drain, gate, source, bulk, model = fields[:6]
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise MergeError(f"{where}: '{field}' is not a parameter")
        key, value = field.split("=", 1)
        parameters[key] = value
    missing = [key for key in DEVICE_KEYS if key not in parameters]
    if missing:
        raise MergeError(f"{where}: {name} lacks {', '.join(missing)}")
    if "ng" in parameters or "m" in parameters:
        raise MergeError(f"{where}: {name} is already a multi-finger device")
    return name, drain, gate, source, bulk, model, parameters


def merge(lines):
    """Merged lines and the device counts before and after.

    Fingers merge when they share model, gate, bulk, length and the pair of
    diffusion nets. Widths add, and each diffusion net keeps its own area and
    perimeter, whichever side of a finger it was on.
    """
    groups = {}
    order = []
    body = []
    devices = 0
    ends = None
    for number_, line in enumerate(lines, start=1):
        where = f"line {number_}"
        stripped = line.strip()
        if stripped.startswith("+"):
            raise MergeError(f"{where}: continuation lines are not read")
        if stripped.startswith(("X", "x")):
            name, drain, gate, source, bulk, model, parameters = parse_device(line, where)
            devices += 1
            length = number(parameters["l"], where)
            key = (model, gate, bulk, round(length * 1e12), frozenset((drain, source)))
            if key not in groups:
                groups[key] = {"drain": drain, "source": source, "l": parameters["l"],
                               "extra": {k: v for k, v in parameters.items() if k not in DEVICE_KEYS},
                               "w": 0.0, "ng": 0, "area": {}, "perimeter": {}}
                order.append(key)
            group = groups[key]
            group["w"] += number(parameters["w"], where)
            group["ng"] += 1
            for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                group["area"][net] = group["area"].get(net, 0.0) + number(parameters[area], where)
                group["perimeter"][net] = group["perimeter"].get(net, 0.0) + number(parameters[perimeter], where)
            continue
        if stripped.startswith((".ends", ".ENDS")):
            if ends is not None:
                raise MergeError(f"{where}: more than one subcircuit")
            ends = len(body)
        elif stripped and not stripped.startswith(("*", ".subckt", ".SUBCKT", "C", "c", "R", "r")):
            raise MergeError(f"{where}: cannot read '{stripped}'")
        body.append(line.rstrip("\n"))
    if ends is None:
        raise MergeError("no .ends line")
    if not groups:
        raise MergeError("no device to merge")

    # write each group as one device
    merged = []
    for index, key in enumerate(order):
        group = groups[key]
        model, gate, bulk = key[0], key[1], key[2]
        drain, source = group["drain"], group["source"]
        if drain == source:
            area_each = group["area"][drain] / 2
            perimeter_each = group["perimeter"][drain] / 2
            areas = (area_each, area_each)
            perimeters = (perimeter_each, perimeter_each)
        else:
            areas = (group["area"][drain], group["area"][source])
            perimeters = (group["perimeter"][drain], group["perimeter"][source])
        extra = "".join(f" {k}={v}" for k, v in group["extra"].items())
        merged.append(f"XM{index} {drain} {gate} {source} {bulk} {model} w={group['w'] * 1e6:.6g}u "
                      f"l={group['l']} ng={group['ng']} ad={areas[0] * 1e12:.6g}p as={areas[1] * 1e12:.6g}p "
                      f"pd={perimeters[0] * 1e6:.6g}u ps={perimeters[1] * 1e6:.6g}u{extra}")
    return body[:ends] + merged + body[ends:], devices, len(order)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path, help="flat extracted netlist")
    parser.add_argument("target", type=Path, help="merged netlist to write")
    arguments = parser.parse_args(argv)
    try:
        lines = arguments.source.read_text().splitlines()
        merged, before, after = merge(lines)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: error: {error}", file=sys.stderr)
        return 1
    header = f"* Generated by tools/merge_fingers.py from {arguments.source.name}; do not edit."
    arguments.target.write_text("\n".join([header] + merged) + "\n")
    print(f"merge_fingers: {before} fingers into {after} devices, {arguments.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
