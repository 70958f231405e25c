# Brovane encoder flow report tests

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
sys.modules["run_flow"] = run_flow
spec.loader.exec_module(run_flow)


def slack_of(name):
    return run_flow.worst_slack(run_flow.read_report(CASES / name), name)


# Slack of one report

def test_setup_report_gives_its_worst_group():
    slack = slack_of("flow_setup_two_groups.rpt")
    print(f"two path groups at 1.4518 and 0.9269 ns read {slack} ns")
    assert slack == pytest.approx(0.9269, abs=1e-9)


def test_violated_hold_keeps_its_sign():
    slack = slack_of("flow_hold_violated.rpt")
    print(f"violated hold reads {slack} ns")
    assert slack == pytest.approx(-0.0312, abs=1e-9)


@pytest.mark.parametrize("name", ["flow_no_paths.rpt", "flow_garbled_slack.rpt", "flow_cut_short.rpt"])
def test_unreadable_report_fails(name):
    print(f"reading {name}")
    with pytest.raises(run_flow.FlowError):
        slack_of(name)


def test_missing_report_fails(tmp_path):
    with pytest.raises(run_flow.FlowError):
        run_flow.read_report(tmp_path / "timing_slow.setup.rpt")


# Worst of two corners

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_either_order(order):
    values = {"slow": slack_of("flow_hold_violated.rpt"), "fast": slack_of("flow_setup_two_groups.rpt")}
    slacks = {corner: values[corner] for corner in order}
    worst, corner = run_flow.worst_over_corners(slacks)
    print(f"corners in order {order} give {worst} ns at {corner}")
    assert corner == "slow"
    assert worst == pytest.approx(-0.0312, abs=1e-9)


def test_no_corner_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_over_corners({})


# Violations left by the router

def route_case(report, log):
    return run_flow.route_violations(run_flow.read_report(CASES / report), run_flow.read_report(CASES / log))


def test_router_report_counts_its_violations():
    count = route_case("flow_route_drc_two.rpt", "flow_route_two.log")
    print(f"report of two violations reads {count}")
    assert count == 2


def test_clean_route_reads_zero():
    assert route_case("flow_route_drc_empty.rpt", "flow_route_zero.log") == 0


@pytest.mark.parametrize("report, log", [
    ("flow_route_drc_two.rpt", "flow_route_zero.log"),
    ("flow_route_drc_empty.rpt", "flow_route_two.log"),
    ("flow_route_drc_garbled.rpt", "flow_route_zero.log"),
    ("flow_route_drc_empty.rpt", "flow_no_paths.rpt"),
])
def test_unreadable_or_disagreeing_route_fails(report, log):
    print(f"reading {report} against {log}")
    with pytest.raises(run_flow.FlowError):
        route_case(report, log)
