#!/usr/bin/env python3
"""Brovane amplitude encoder through the stock OpenROAD flow"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "amplitude_encoder"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CORES = "2"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


class FlowError(Exception):
    pass


def progress(message):
    print(f"run_flow: {message}", file=sys.stderr, flush=True)


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no report {path}")
    return path.read_text(errors="replace")


def worst_slack(text, source="report"):
    """Worst slack in ns of an OpenSTA report_checks report"""
    if re.search(r"^No paths found", text, re.M):
        raise FlowError(f"{source} has no timed path")
    slacks = re.findall(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$", text, re.M)
    if not slacks:
        raise FlowError(f"{source} has no slack line")
    try:
        values = [float(slack) for slack in slacks]
    except ValueError:
        raise FlowError(f"{source} has a slack that is not a number: {slacks}") from None
    if any(value != value or abs(value) == float("inf") for value in values):
        raise FlowError(f"{source} has a slack that is not finite: {slacks}")
    return min(values)


def worst_over_corners(slacks):
    """Worst of the slacks of {corner: slack}, with the corner that gave it"""
    if not slacks:
        raise FlowError("no corner was timed")
    corner = min(slacks, key=lambda name: slacks[name])
    return slacks[corner], corner


def route_violations(report, log):
    """Violations left by the detailed router, from its report, checked against its log"""
    found = len(re.findall(r"^\s*violation type:", report, re.M))
    if found == 0 and report.strip():
        raise FlowError("the router's report holds text but no violation")
    counts = re.findall(r"Number of violations = (\d+)\.?", log)
    if not counts:
        raise FlowError("the route log gives no count of violations")
    if found != int(counts[-1]):
        raise FlowError(f"the router's report lists {found} violations, its log {counts[-1]}")
    return found


def run_logged(command, log, cwd, environment=None, show=None):
    """Run a command, its output to a log and the lines that match show to stderr"""
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=cwd, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
        for line in process.stdout:
            output.write(line)
            if show and re.search(show, line):
                print(f"  {line.rstrip()}", file=sys.stderr, flush=True)
        return process.wait()


def run_flow(work):
    """Run ORFS to the finished layout, in work"""
    if not (FLOW_HOME / "Makefile").is_file():
        raise FlowError(f"{FLOW_HOME} does not hold the OpenROAD flow scripts")

    # Start from an empty work folder
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    # Run the stages from the work folder
    # Some stages write scratch files into the current folder, so it is not FLOW_HOME.
    command = ["make", "-f", str(FLOW_HOME / "Makefile"), f"FLOW_HOME={FLOW_HOME}",
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", f"NUM_CORES={CORES}", "finish"]
    progress(f"running ORFS in {work}")
    log = work / "flow.log"
    status = run_logged(command, log, work, show=r"^(Running \S+\.tcl|\[ERROR|Error|make: \*\*\*)")
    if status != 0:
        raise FlowError(f"the flow failed with status {status}; see {log}")


def time_corner(work, corner, library):
    """Time the routed design at one corner with the routed parasitics"""
    results = work / "results" / PLATFORM / DESIGN / "base"
    environment = dict(os.environ,
                       TIMING_LIBERTY=str(FLOW_HOME / "platforms" / PLATFORM / "lib" / library),
                       TIMING_ODB=str(results / "6_final.odb"),
                       TIMING_SPEF=str(results / "6_final.spef"),
                       TIMING_SDC=str(FLOW / f"{DESIGN}.sdc"),
                       TIMING_REPORTS=str(work / f"timing_{corner}"))
    for name in ("TIMING_ODB", "TIMING_SPEF", "TIMING_LIBERTY"):
        if not Path(environment[name]).is_file():
            raise FlowError(f"no {environment[name]}")
    for suffix in ("setup", "hold"):
        (work / f"timing_{corner}.{suffix}.rpt").unlink(missing_ok=True)

    progress(f"timing at the {corner} corner")
    log = work / f"timing_{corner}.log"
    command = ["openroad", "-exit", "-no_init", "-no_splash", "-threads", CORES, str(FLOW / "timing.tcl")]
    status = run_logged(command, log, work, environment, show=r"^(worst slack|\[ERROR|Error)")
    if status != 0:
        raise FlowError(f"openroad failed at the {corner} corner; see {log}")
    setup = worst_slack(read_report(work / f"timing_{corner}.setup.rpt"), f"{corner} setup report")
    hold = worst_slack(read_report(work / f"timing_{corner}.hold.rpt"), f"{corner} hold report")
    progress(f"{corner}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
    return setup, hold


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    figures = {}
    status = 0
    try:
        run_flow(work)

        # Count what the router left
        reports = work / "reports" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        violations = route_violations(read_report(reports / "5_route_drc.rpt"), read_report(logs / "5_2_route.log"))
        progress(f"detailed routing left {violations} violations")

        # Time each corner alone
        setups = {}
        holds = {}
        for corner, library in CORNERS.items():
            setups[corner], holds[corner] = time_corner(work, corner, library)
        setup, setup_corner = worst_over_corners(setups)
        hold, hold_corner = worst_over_corners(holds)
        progress(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
        figures = {"setup_slack_ns": f"{setup:.4f}", "hold_slack_ns": f"{hold:.4f}", "drc_violations": violations}
    except FlowError as error:
        progress(f"error: {error}")
        status = 1

    # Print the figures
    for name, value in figures.items():
        print(f"{name} = {value}")
    times = os.times()
    print(f"cpu_s = {times.user + times.system + times.children_user + times.children_system:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
