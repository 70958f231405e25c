#!/usr/bin/env python3
"""CPU time of a CI run as multiples of the reference deck."""

import argparse
import re
import sys
from pathlib import Path

WHOLE_BUDGET = 60.0
WHOLE_AIM = 50.0
RUN_BUDGET = 8.0

CPU_LINE = re.compile(r"^cpu_s = (.*)$", re.MULTILINE)
TIMES_LINE = re.compile(r"^(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s$")


class BudgetError(Exception):
    pass


def log_cpu_seconds(path):
    """The last cpu_s line of a bench log, or None when the log has none."""
    text = Path(path).read_text(encoding="utf-8", errors="replace")
    values = CPU_LINE.findall(text)
    if not values:
        return None
    try:
        value = float(values[-1])
    except ValueError:
        raise BudgetError(f"{path}: cpu_s is not a number ({values[-1]!r})") from None
    if not value >= 0.0:
        raise BudgetError(f"{path}: cpu_s is {value}")
    return value


def reference_seconds(path):
    value = log_cpu_seconds(path)
    if value is None:
        raise BudgetError(f"{path}: the reference deck printed no cpu_s")
    if value <= 0.0:
        raise BudgetError(f"{path}: the reference deck took {value} CPU seconds")
    return value


def children_seconds(path):
    """User plus system time of the shell's children, from the output of bash's `times`."""
    lines = [line.strip() for line in Path(path).read_text(encoding="utf-8").splitlines() if line.strip()]
    if len(lines) != 2:
        raise BudgetError(f"{path}: expected the two lines of `times`, found {len(lines)}")
    match = TIMES_LINE.match(lines[1])
    if not match:
        raise BudgetError(f"{path}: cannot read the children's times from {lines[1]!r}")
    minutes_user, user, minutes_system, system = match.groups()
    return 60 * int(minutes_user) + float(user) + 60 * int(minutes_system) + float(system)


def run_seconds(runs_dir, skip=None):
    """CPU seconds of every bench log below runs_dir, largest first."""
    runs_dir = Path(runs_dir)
    if not runs_dir.is_dir():
        raise BudgetError(f"{runs_dir}: no such folder")
    found = []
    for log in sorted(runs_dir.rglob("run.log")):
        if skip is not None and Path(skip).resolve() in log.resolve().parents:
            continue
        value = log_cpu_seconds(log)
        if value is not None:
            found.append((value, log))
    if not found:
        raise BudgetError(f"{runs_dir}: no bench log with a cpu_s line")
    found.sort(key=lambda item: (-item[0], str(item[1])))
    return found


def verdict(multiple, budget):
    return "within" if multiple <= budget else "over"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reference", required=True, help="run.log of the reference deck")
    parser.add_argument("--times", required=True, help="output of bash's `times` after the test command")
    parser.add_argument("--before", help="output of bash's `times` before the test command")
    parser.add_argument("--runs", required=True, help="folder of the signoff runs")
    parser.add_argument("--skip", help="folder below --runs to leave out (the reference run)")
    arguments = parser.parse_args(argv)
    try:
        reference = reference_seconds(arguments.reference)
        whole = children_seconds(arguments.times)
        if arguments.before:
            whole -= children_seconds(arguments.before)
            if whole < 0.0:
                raise BudgetError("the children's CPU time fell during the test command")
        runs = run_seconds(arguments.runs, arguments.skip)
    except (BudgetError, OSError) as error:
        print(f"cpu_budget: error: {error}", file=sys.stderr)
        return 1

    # Report the whole run and the longest bench
    longest, where = runs[0]
    whole_multiple = whole / reference
    longest_multiple = longest / reference
    print(f"reference deck: {reference:.1f} CPU-s")
    print(f"whole test command: {whole:.0f} CPU-s, {whole_multiple:.1f} x the reference "
          f"({verdict(whole_multiple, WHOLE_BUDGET)} the budget of {WHOLE_BUDGET:.0f} x, "
          f"{verdict(whole_multiple, WHOLE_AIM)} the aim of {WHOLE_AIM:.0f} x)")
    print(f"longest run: {longest:.0f} CPU-s, {longest_multiple:.1f} x the reference "
          f"({verdict(longest_multiple, RUN_BUDGET)} the budget of {RUN_BUDGET:.0f} x), {where}")
    over = [(value, log) for value, log in runs if value / reference > RUN_BUDGET]
    for value, log in over:
        print(f"run over {RUN_BUDGET:.0f} x: {value:.0f} CPU-s, {log}")
    print(f"runs read: {len(runs)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
