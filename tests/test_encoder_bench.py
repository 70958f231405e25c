# Tests of the encoder bench's figure reading

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "rtl"))
import run_encoder_bench  # noqa: E402


def test_count_is_read():
    text = "encoder_tb: code 3 checked\nfailures = 12\n"
    assert run_encoder_bench.read_figure(text, "failures") == 12


def test_zero_is_read_only_when_printed():
    assert run_encoder_bench.read_figure("failures = 0\n", "failures") == 0
    with pytest.raises(run_encoder_bench.BenchError, match="found 0"):
        run_encoder_bench.read_figure("encoder_tb: done\n", "failures")


@pytest.mark.parametrize("text", ["failures = x\n", "failures = -1\n", "failures = 1.5\n"])
def test_garbled_count_fails(text):
    with pytest.raises(run_encoder_bench.BenchError):
        run_encoder_bench.read_figure(text, "failures")


def test_two_counts_fail():
    with pytest.raises(run_encoder_bench.BenchError, match="found 2"):
        run_encoder_bench.read_figure("failures = 0\nfailures = 3\n", "failures")


def test_other_figure_is_not_taken():
    with pytest.raises(run_encoder_bench.BenchError):
        run_encoder_bench.read_figure("unknown_outputs = 0\n", "failures")
