# Tests of the channel bench's model table and the model

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import channel  # noqa: E402

SOURCES = [str(ROOT / "model" / "brovane_model.sv"), str(ROOT / "model" / "codes_tb.sv")]


def linear_phasors(scale=0.01 + 0.002j, offset=1e-5):
    return {code: offset + scale * code for code in range(256)}


def compressed_phasors():
    """Output that rises linearly to code 160 and by half the step above it, with AM-PM."""
    phasors = {}
    for code in range(256):
        amplitude = code if code <= 160 else 160 + 0.5 * (code - 160)
        phasors[code] = 0.02 * amplitude * complex(math.cos(code * 1e-3), math.sin(code * 1e-3))
    return phasors


def run_model(tmp_path, phasors):
    table = tmp_path / "model.table"
    table.write_text(channel.table_text(phasors, "tt", "schematic", 2.2e9, 50.0, 1), encoding="utf-8")
    binary = tmp_path / "codes.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *SOURCES], check=True)
    codes = tmp_path / "codes.txt"
    subprocess.run(["vvp", "-n", str(binary), f"+model_table={table}", f"+model_codes={codes}"],
                   check=True, capture_output=True)
    return channel.read_model_codes(codes)


# LSB fractions and weights

def test_linear_lsb_fractions_are_binary():
    fractions = channel.lsb_fractions(linear_phasors())
    for weight, fraction in fractions.items():
        assert fraction.real == pytest.approx(weight / 16, abs=1e-12)
        assert fraction.imag == pytest.approx(0.0, abs=1e-12)
    assert channel.lsb_weight_error(fractions) == pytest.approx(0.0, abs=1e-9)


def test_swapped_lsb_cells_read_two_lsb_off():
    phasors = linear_phasors()
    phasors[2], phasors[4] = phasors[4], phasors[2]
    assert channel.lsb_weight_error(channel.lsb_fractions(phasors)) == pytest.approx(2.0, abs=1e-9)


def test_worst_lsb_gap_in_both_orders():
    low_first = {1: 1.3 / 16, 2: 2.0 / 16, 4: 4.0 / 16, 8: 7.9 / 16}
    low_last = {1: 1.0 / 16, 2: 2.1 / 16, 4: 4.0 / 16, 8: 7.7 / 16}
    assert channel.lsb_weight_error({k: complex(v) for k, v in low_first.items()}) == pytest.approx(0.3)
    assert channel.lsb_weight_error({k: complex(v) for k, v in low_last.items()}) == pytest.approx(0.3)


def test_fraction_sign_follows_the_segment():
    phasors = linear_phasors(scale=-0.01)
    fractions = channel.lsb_fractions(phasors)
    assert fractions[8].real == pytest.approx(0.5)


def test_missing_lsb_code_fails():
    phasors = linear_phasors()
    del phasors[4]
    with pytest.raises(channel.BenchError, match="code 4"):
        channel.lsb_fractions(phasors)


def test_flat_first_segment_fails():
    phasors = linear_phasors()
    phasors[16] = phasors[0]
    with pytest.raises(channel.BenchError, match="same output"):
        channel.lsb_fractions(phasors)


# Model error

def test_model_error_is_db_of_power_both_ways():
    assert channel.model_error_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert channel.model_error_db(1.0, 2.0) == pytest.approx(6.0206, abs=1e-4)
    assert channel.model_error_db(1.0j, 1.0) == pytest.approx(0.0, abs=1e-12)


def test_model_error_of_zero_output_fails():
    with pytest.raises(channel.BenchError):
        channel.model_error_db(0.0, 1.0)


# Model output file

def test_missing_model_output_fails(tmp_path):
    with pytest.raises(channel.BenchError, match="not found"):
        channel.read_model_codes(tmp_path / "none.txt")


def test_short_model_output_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("".join(f"{code} 1.0 0.0 10.0\n" for code in range(255)), encoding="utf-8")
    with pytest.raises(channel.BenchError, match="code 255"):
        channel.read_model_codes(path)


def test_garbled_model_output_fails(tmp_path):
    path = tmp_path / "codes.txt"
    rows = [f"{code} 1.0 0.0 10.0" for code in range(256)]
    rows[7] = "7 1.0 zero 10.0"
    path.write_text("\n".join(rows) + "\n", encoding="utf-8")
    with pytest.raises(channel.BenchError, match=":8:"):
        channel.read_model_codes(path)


# Netlist view

def test_view_needs_every_drawn_block_extracted():
    every = ("* cell_array, extracted by the project\n* tertiary_switch, extracted by Magic\n"
             "* trap_switch, extracted by Magic\n")
    two = "* cell_array, extracted by the project\n* tertiary_switch, extracted by Magic\n* trap_switch\n"
    one = "* cell_array, extracted by the project\n* tertiary_switch\n"
    assert channel.netlist_view(every) == "extracted"
    assert channel.netlist_view(two) == "schematic"
    assert channel.netlist_view(one) == "schematic"


# Model in Icarus

def test_model_is_exact_on_a_linear_channel(tmp_path):
    phasors = linear_phasors()
    model = run_model(tmp_path, phasors)
    for code in (0, 1, 7, 15, 16, 100, 239, 240, 255):
        assert model[code] == pytest.approx(phasors[code], abs=1e-9), code


def test_model_scales_lsb_by_the_local_segment(tmp_path):
    phasors = compressed_phasors()
    model = run_model(tmp_path, phasors)
    for code in (0, 16, 160, 240):
        assert model[code] == pytest.approx(phasors[code], abs=1e-9), code

    # Above code 160 the step is half, so half the low-code weight
    upper = phasors[192] + (phasors[208] - phasors[192]) * 5 / 16
    assert model[197] == pytest.approx(upper, rel=1e-3)
    last = phasors[240] + (phasors[240] - phasors[224]) * 15 / 16
    assert model[255] == pytest.approx(last, rel=1e-3)
    unscaled = phasors[240] + phasors[15] - phasors[0]
    assert abs(model[255]) < abs(unscaled)


def test_model_without_a_whole_table_fails(tmp_path):
    table = tmp_path / "model.table"
    text = channel.table_text(linear_phasors(), "tt", "schematic", 2.2e9, 50.0, 1)
    table.write_text("\n".join(line for line in text.splitlines() if not line.startswith("lsb 4")) + "\n")
    binary = tmp_path / "codes.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *SOURCES], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_table={table}",
                             f"+model_codes={tmp_path / 'codes.txt'}"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "lsb rows" in result.stdout + result.stderr
