# Results table tests

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "results"
sys.path.insert(0, str(ROOT / "tools"))
import results_table  # noqa: E402

LIMITS = str(CASES / "limits.toml")
FULL_SOURCE = "extracted cell_array, tertiary_switch; schematic clock_driver, cell_driver, cascode_bias"
EXPECTED = f"""\
| Row | Figure | Limit | Source | tt | ss_hot | ss_cold | ff_hot | sf_cold | Status |
|---|---|---|---|---|---|---|---|---|---|
| output_power | channel.pout_dbm | at least 16 dBm | command channel; {FULL_SOURCE} | 20.07 | 14.18 |  |  |  | open |
| dnl | dnl.dnl_max_lsb | at most 0.5 LSB | {FULL_SOURCE} |  |  | 0.3968, 0.3927 |  |  | met |
| startup | startup.settle_ns | at most 100 ns | extracted tertiary_switch; schematic cascode_bias | 34.62 to 131.5 (4 values) |  |  |  |  | missed |
| code_zero | channel.code0_dbc | at most -40 dBc | command channel; {FULL_SOURCE} | -109.2 | -101.5 |  |  |  | met |
| encoder_bench | encoder.failures | at most 0 | command encoder, no corners | 0 |  |  |  |  | met |
| evm_256qam | channel.evm_db | at most -30 dB | model; command channel; {FULL_SOURCE} | -50.97 | -49.22 |  |  |  | met on the schematic (stretch) |
"""


def copy_run(tmp_path, report=None, values=None):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    if report:
        shutil.copy(CASES / report, run / "report.json")
    if values:
        shutil.copy(CASES / values, run / "spec" / "values.csv")
    return run


def table_of(run, capsys):
    code = results_table.main([str(run), "--limits", LIMITS])
    captured = capsys.readouterr()
    print(captured.err, end="")
    return code, captured.out


# Known answer

def test_known_report_gives_the_known_table(capsys):
    code, text = table_of(CASES / "run", capsys)
    assert code == 0
    assert text == EXPECTED


def test_pending_row_is_open_as_signoff_reports_it(capsys):
    code, text = table_of(CASES / "run", capsys)
    line = next(line for line in text.splitlines() if line.startswith("| output_power |"))
    print(f"pending output_power: {line}")
    assert code == 0 and line.endswith("| open |")


def test_status_follows_the_report_both_ways(tmp_path, capsys):
    code, text = table_of(copy_run(tmp_path, report="report_swapped.json"), capsys)
    status = {line.split(" | ")[0].lstrip("| "): line.rsplit(" | ", 1)[1].rstrip(" |") for line in text.splitlines()[2:]}
    print(f"statuses with the verdicts swapped: {status}")
    assert code == 0
    assert status["output_power"] == "met" and status["startup"] == "met" and status["dnl"] == "missed"


def test_source_names_only_the_cells_of_its_bench(capsys):
    code, text = table_of(CASES / "run", capsys)
    line = next(line for line in text.splitlines() if line.startswith("| startup |"))
    print(f"startup source: {line.split(' | ')[3]}")
    assert code == 0 and "clock_driver" not in line and "cell_array" not in line


# Cells of several values

@pytest.mark.parametrize("values", [[131.5, 34.62, 42.28, 40.1], [40.1, 42.28, 34.62, 131.5]])
def test_range_is_the_same_in_either_order(values):
    text = results_table.cell_text(values)
    print(f"{values} reads {text}")
    assert text == "34.62 to 131.5 (4 values)"


def test_two_values_stay_in_their_order():
    assert results_table.cell_text([0.3968, 0.3927]) == "0.3968, 0.3927"
    assert results_table.cell_text([0.3927, 0.3968]) == "0.3927, 0.3968"


# Input that must fail

def assert_fails(run, case, reason, capsys):
    code = results_table.main([str(run), "--limits", LIMITS])
    captured = capsys.readouterr()
    print(f"{case}: {captured.err.strip()}")
    assert code == 1 and captured.out == "" and reason in captured.err

@pytest.mark.parametrize("report, reason", [
    ("report_no_spec.json", "no spec check"),
    ("report_garbled.json", "not JSON"),
    ("report_no_verdict.json", "row dnl has no verdict"),
    ("report_no_status.json", "without a known status"),
    ("report_cut_note.json", "only some names"),
    ("report_no_schematic_note.json", "no note names a cell"),
])
def test_bad_report_fails_with_no_table(tmp_path, capsys, report, reason):
    assert_fails(copy_run(tmp_path, report=report), report, reason, capsys)


@pytest.mark.parametrize("values, reason", [
    ("values_unknown_corner.csv", "names no corner"),
    ("values_garbled.csv", "has value 'low'"),
])
def test_bad_values_fail_with_no_table(tmp_path, capsys, values, reason):
    assert_fails(copy_run(tmp_path, values=values), values, reason, capsys)


@pytest.mark.parametrize("missing", ["report.json", "spec/values.csv"])
def test_missing_file_fails_with_no_table(tmp_path, capsys, missing):
    run = copy_run(tmp_path)
    (run / missing).unlink()
    code = results_table.main([str(run), "--limits", LIMITS])
    captured = capsys.readouterr()
    print(f"without {missing}: {captured.err.strip()}")
    assert code == 1 and captured.out == "" and "not found" in captured.err


def test_script_exits_non_zero_on_a_garbled_report(tmp_path):
    run = copy_run(tmp_path, report="report_garbled.json")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "results_table.py"), str(run), "--limits", LIMITS],
                            capture_output=True, text=True)
    print(f"exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0 and result.stdout == ""
