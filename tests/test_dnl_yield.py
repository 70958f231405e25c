# Tests of the DNL yield summary

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import dnl_yield  # noqa: E402


def row(seed, dnl):
    return {"seed": seed, "dnl_max_lsb": dnl, "result": dnl_yield.verdict(dnl)}


def test_verdict_at_the_limit():
    assert dnl_yield.verdict(0.5) == "pass"
    assert dnl_yield.verdict(0.5001) == "fail"
    assert dnl_yield.verdict(0.1) == "pass"


@pytest.mark.parametrize("order", [(0.61, 0.2), (0.2, 0.61)])
def test_worst_seed_in_both_orders(order):
    rows = [row(1, order[0]), row(2, order[1]), row(3, 0.3)]
    passed, total, worst = dnl_yield.summarise(rows)
    assert (passed, total) == (2, 3)
    assert worst["dnl_max_lsb"] == pytest.approx(0.61)
    assert worst["seed"] == (1 if order[0] > order[1] else 2)


def test_unmeasured_seed_is_a_failure():
    rows = [row(1, 0.2), {"seed": "ss_cold_sample_2", "result": "error"}]
    passed, total, worst = dnl_yield.summarise(rows)
    assert (passed, total) == (1, 2)
    assert worst["seed"] == 1


def test_no_seeds_fails():
    with pytest.raises(dnl_yield.YieldError):
        dnl_yield.summarise([])


def test_seed_from_the_run_deck(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run\n.option seed=17 \n.temp -40\n", encoding="utf-8")
    assert dnl_yield.read_seed(deck) == 17


@pytest.mark.parametrize("text", ["* run\n.temp -40\n", ".option seed=1\n.option seed=2\n", ".option seed=x\n"])
def test_bad_seed_line_fails(tmp_path, text):
    deck = tmp_path / "run.sp"
    deck.write_text(text, encoding="utf-8")
    with pytest.raises(dnl_yield.YieldError):
        dnl_yield.read_seed(deck)


def test_missing_run_deck_fails(tmp_path):
    with pytest.raises(dnl_yield.YieldError, match="not found"):
        dnl_yield.read_seed(tmp_path / "run.sp")


def test_missing_run_folder_fails(tmp_path):
    assert dnl_yield.main([str(tmp_path), str(tmp_path / "yield.csv")]) == 1
    assert not (tmp_path / "yield.csv").exists()
