"""CPU budget of a CI run, from tools/cpu_budget.py"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "cpu_budget.py"

TIMES = "0m1.000s 0m0.500s\n50m0.000s 0m30.000s\n"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def make_run(tmp_path, first, second, reference="cpu_s = 100.0\n", times=TIMES):
    write(tmp_path / "runs" / "ref" / "tt" / "run.log", reference)
    write(tmp_path / "runs" / "a" / "tt" / "run.log", f"bench a\ncpu_s = {first}\n")
    write(tmp_path / "runs" / "b" / "tt" / "run.log", f"bench b\ncpu_s = {second}\n")
    write(tmp_path / "runs" / "c" / "tt" / "run.log", "a log without a cpu line\n")
    write(tmp_path / "times.txt", times)
    return ["--reference", str(tmp_path / "runs" / "ref" / "tt" / "run.log"),
            "--times", str(tmp_path / "times.txt"),
            "--runs", str(tmp_path / "runs"), "--skip", str(tmp_path / "runs" / "ref")]


def run(arguments):
    print("running cpu_budget.py", " ".join(arguments[-4:]))
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, timeout=60)


def test_whole_run_in_reference_units(tmp_path):
    result = run(make_run(tmp_path, 500.0, 250.0))
    assert result.returncode == 0, result.stderr
    assert "whole test command: 3030 CPU-s, 30.3 x the reference" in result.stdout
    assert "within the budget of 60 x, within the aim of 50 x" in result.stdout
    assert "runs read: 2" in result.stdout


@pytest.mark.parametrize("first, second", [(900.0, 300.0), (300.0, 900.0)])
def test_longest_run_in_either_order(tmp_path, first, second):
    result = run(make_run(tmp_path, first, second))
    assert result.returncode == 0, result.stderr
    assert "longest run: 900 CPU-s, 9.0 x the reference (over the budget of 8 x)" in result.stdout
    assert result.stdout.count("run over 8 x") == 1


def test_reference_is_left_out(tmp_path):
    arguments = make_run(tmp_path, 10.0, 20.0, reference="cpu_s = 100.0\n")
    result = run(arguments)
    assert "longest run: 20 CPU-s, 0.2 x" in result.stdout


def test_whole_run_over_budget(tmp_path):
    result = run(make_run(tmp_path, 10.0, 20.0, times="0m0.1s 0m0.1s\n110m0.000s 0m0.000s\n"))
    assert result.returncode == 0, result.stderr
    assert "66.0 x the reference (over the budget of 60 x, over the aim of 50 x)" in result.stdout


@pytest.mark.parametrize("reference, times, what", [
    ("no cpu line here\n", TIMES, "printed no cpu_s"),
    ("cpu_s = fast\n", TIMES, "not a number"),
    ("cpu_s = 0\n", TIMES, "took 0.0 CPU seconds"),
    ("cpu_s = 100\n", "50m0.000s 0m30.000s\n", "two lines of `times`"),
    ("cpu_s = 100\n", "0m1s 0m1s\nfifty minutes\n", "cannot read the children's times"),
])
def test_bad_input_fails(tmp_path, reference, times, what):
    result = run(make_run(tmp_path, 10.0, 20.0, reference=reference, times=times))
    assert result.returncode == 1
    assert what in result.stderr


def test_missing_runs_fail(tmp_path):
    arguments = make_run(tmp_path, 10.0, 20.0)
    arguments[arguments.index("--runs") + 1] = str(tmp_path / "nowhere")
    result = run(arguments)
    assert result.returncode == 1
    assert "no such folder" in result.stderr


def test_garbled_run_log_fails(tmp_path):
    arguments = make_run(tmp_path, "NaN-ish", 20.0)
    result = run(arguments)
    assert result.returncode == 1
    assert "not a number" in result.stderr


def test_time_before_the_test_is_left_out(tmp_path):
    arguments = make_run(tmp_path, 10.0, 20.0)
    write(tmp_path / "before.txt", "0m0.5s 0m0.1s\n3m10.000s 0m20.000s\n")
    result = run(arguments + ["--before", str(tmp_path / "before.txt")])
    assert result.returncode == 0, result.stderr
    assert "whole test command: 2820 CPU-s, 28.2 x the reference" in result.stdout


def test_swapped_times_files_fail(tmp_path):
    arguments = make_run(tmp_path, 10.0, 20.0)
    write(tmp_path / "later.txt", "0m0.5s 0m0.1s\n90m0.000s 0m0.000s\n")
    result = run(arguments + ["--before", str(tmp_path / "later.txt")])
    assert result.returncode == 1
    assert "fell during the test command" in result.stderr
