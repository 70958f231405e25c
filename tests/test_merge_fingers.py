# Finger merge of extracted netlists

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import merge_fingers  # noqa: E402

HEADER = ".subckt cell d g vcas vss"
FINGER = "X{n} {d} {g} {s} vss sg13_lv_nmos ad={ad}p pd={pd}u as={as_}p ps={ps}u w=4.2u l=0.13u pre_layout=0"


def finger(n, d, s, g="g", ad=0.8, as_=0.4, pd=4.6, ps=2.3):
    return FINGER.format(n=n, d=d, s=s, g=g, ad=ad, as_=as_, pd=pd, ps=ps)


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def parameters(fields):
    return dict(field.split("=") for field in fields[6:])


def test_four_fingers_become_one():
    lines = [HEADER] + [finger(k, "mid", "vss") for k in range(4)] + ["Cw0 mid vss 1e-15", ".ends"]
    merged, before, after = merge_fingers.merge(lines)
    assert (before, after) == (4, 1)
    fields = devices(merged)[0]
    values = parameters(fields)
    assert fields[1:6] == ["mid", "g", "vss", "vss", "sg13_lv_nmos"]
    assert values["w"] == "16.8u" and values["ng"] == "4" and values["l"] == "0.13u"
    assert float(values["ad"][:-1]) == pytest.approx(3.2)
    assert float(values["as"][:-1]) == pytest.approx(1.6)
    assert "Cw0 mid vss 1e-15" in merged
    assert merged[-1] == ".ends"


def test_swapped_finger_keeps_areas_on_their_nets():
    lines = [HEADER, finger(0, "mid", "vss", ad=1.0, as_=0.2), finger(1, "vss", "mid", ad=0.3, as_=2.0), ".ends"]
    merged, _, after = merge_fingers.merge(lines)
    assert after == 1
    fields = devices(merged)[0]
    values = parameters(fields)
    assert fields[1] == "mid" and fields[3] == "vss"
    assert float(values["ad"][:-1]) == pytest.approx(3.0)
    assert float(values["as"][:-1]) == pytest.approx(0.5)


def test_different_gates_stay_apart():
    lines = [HEADER, finger(0, "mid", "vss", g="g0"), finger(1, "mid", "vss", g="g1"), ".ends"]
    merged, before, after = merge_fingers.merge(lines)
    assert (before, after) == (2, 2)
    assert sorted(fields[2] for fields in devices(merged)) == ["g0", "g1"]


def test_shorted_dummy_splits_its_area():
    lines = [HEADER, finger(0, "vss", "vss", ad=0.5, as_=0.5), finger(1, "vss", "vss", ad=0.5, as_=0.7), ".ends"]
    merged, _, after = merge_fingers.merge(lines)
    values = parameters(devices(merged)[0])
    assert after == 1
    assert float(values["ad"][:-1]) == pytest.approx(1.1)
    assert float(values["as"][:-1]) == pytest.approx(1.1)


@pytest.mark.parametrize("bad, fragment", [
    ("X0 mid g vss vss sg13_lv_nmos ad=0.8p pd=4.6u as=0.4p ps=2.3u l=0.13u", "lacks w"),
    ("X0 mid g vss vss sg13_lv_nmos ad=0.8q pd=4.6u as=0.4p ps=2.3u w=4.2u l=0.13u", "cannot read the value"),
    ("X0 mid g vss", "four nets"),
    ("+ w=4.2u", "continuation"),
    ("V1 a 0 1", "cannot read"),
])
def test_garbled_lines_fail(bad, fragment):
    with pytest.raises(merge_fingers.MergeError, match=fragment):
        merge_fingers.merge([HEADER, finger(0, "mid", "vss"), bad, ".ends"])


def test_missing_ends_fails():
    with pytest.raises(merge_fingers.MergeError, match="no .ends"):
        merge_fingers.merge([HEADER, finger(0, "mid", "vss")])


def test_cli_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_fingers.py"),
                             str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "error" in result.stderr
    assert not (tmp_path / "out.spice").exists()
