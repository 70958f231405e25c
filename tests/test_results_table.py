# Tests of the results table

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import results_table  # noqa: E402

SPECS = [
    {"name": "output_power", "figure": "channel.pout_dbm", "min": 16, "unit": "dBm"},
    {"name": "dnl", "figure": "dnl.dnl_max_lsb", "max": 0.5, "unit": "LSB"},
    {"name": "evm_256qam", "figure": "channel.evm_db", "max": -30, "unit": "dB", "stretch": True},
]


def write_values(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},x,schematic\n"
                                                            for row, where, value in rows))
    return path


def test_corner_of_places():
    assert results_table.corner_of("tt") == "tt"
    assert results_table.corner_of("ss_cold sample 2") == "ss_cold"
    assert results_table.corner_of("ff_hot_temp_-40") == "ff_hot"
    with pytest.raises(results_table.TableError):
        results_table.corner_of("nokit_corner")


def test_table_cells_and_status(tmp_path):
    path = write_values(tmp_path, [
        ("output_power", "tt", 20.07), ("output_power", "ss_hot", 14.18),
        ("dnl", "ss_cold sample 1", 0.397), ("dnl", "ss_cold sample 2", 0.393),
        ("evm_256qam", "tt", -50.97), ("evm_256qam", "ff_hot", -49.22),
    ])
    text = results_table.table(SPECS, results_table.read_values(path), {"output_power"})
    lines = text.splitlines()
    assert lines[2].startswith("| output_power | channel.pout_dbm | at least 16 dBm | extracted | 20.07 | 14.18 |")
    assert lines[2].endswith("| open |")
    assert "| 0.397, 0.393 |" in lines[3] and lines[3].endswith("| met |")
    assert lines[4].endswith("| met (stretch) |") and "| model |" in lines[4]


@pytest.mark.parametrize("order", [(0.6, 0.3), (0.3, 0.6)])
def test_one_miss_in_either_order_misses(tmp_path, order):
    path = write_values(tmp_path, [("dnl", "ss_cold sample 1", order[0]), ("dnl", "ss_cold sample 2", order[1]),
                                   ("output_power", "tt", 20.0), ("evm_256qam", "tt", -50.0)])
    text = results_table.table(SPECS, results_table.read_values(path), set())
    assert text.splitlines()[3].endswith("| missed |")


def test_row_without_values_fails(tmp_path):
    path = write_values(tmp_path, [("output_power", "tt", 20.0)])
    with pytest.raises(results_table.TableError, match="dnl"):
        results_table.table(SPECS, results_table.read_values(path), set())


def test_garbled_value_fails(tmp_path):
    path = write_values(tmp_path, [("output_power", "tt", "high")])
    with pytest.raises(results_table.TableError, match="high"):
        results_table.read_values(path)


def test_missing_values_file_fails(tmp_path):
    assert results_table.main([str(tmp_path / "values.csv")]) == 1


@pytest.mark.parametrize("spec, worst", [({"max": 100}, "53.05"), ({"min": 0}, "27.18")])
def test_many_values_show_the_worst(spec, worst):
    values = [42.28, 53.05, 27.18, 33.41]
    assert results_table.cell_text(spec, values) == f"{worst} (worst of 4)"
    assert results_table.cell_text(spec, values[::-1]) == f"{worst} (worst of 4)"
