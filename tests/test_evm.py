# Brovane EVM tests

import math
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "model" / "evm.py"
sys.path.insert(0, str(SCRIPT.parent))

import evm  # noqa: E402

CODE = np.arange(256)
STEP_V = 0.025
LOAD = 50.0

# A factor of 2 in EVM is 6 dB; these catch it with room for the sampling scatter.
FLOOR_TOLERANCE_DB = 0.5
SAME_TOLERANCE_DB = 0.01


@pytest.fixture(scope="module")
def baseband():
    return evm.shaped_baseband()


# Table helpers

def write_codes(path, response, rows=None):
    """A table in the form model/codes_tb.sv writes; rows replaces the code rows."""
    response = np.asarray(response, dtype=complex)
    if rows is None:
        rows = []
        for code, phasor in enumerate(response):
            power = abs(phasor) ** 2 / (2.0 * LOAD) / 1e-3
            dbm = 10.0 * math.log10(power) if power > 0.0 else -300.0
            rows.append(f"{code} {phasor.real:.9e} {phasor.imag:.9e} {dbm:.6f}")
    with open(path, "w") as handle:
        handle.write("# Brovane model output by code, written by model/codes_tb.sv\n")
        handle.write("# corner tt, schematic table\n")
        handle.write("# code re_v im_v pout_dbm\n")
        for row in rows:
            handle.write(row + "\n")
    return path


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def figures_of(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return figures


def linear_channel():
    return STEP_V * CODE.astype(complex)


def quantisation_floor_db(baseband, top_v, step_v, drive_db=0.0):
    """Uniform rounding of the amplitude to steps of step_v, with exact phase."""
    wanted = np.abs(baseband) * top_v / np.max(np.abs(baseband)) * 10.0 ** (drive_db / 20.0)
    return 10.0 * math.log10(step_v ** 2 / 12.0 / np.mean(wanted ** 2))


def clipped_evm_db(baseband, clip_v, drive_db, step_v):
    """Clip the scaled reference envelope at clip_v and add the rounding below the clip."""
    wanted = np.abs(baseband) * clip_v / np.max(np.abs(baseband)) * 10.0 ** (drive_db / 20.0)
    direction = np.exp(1j * np.angle(baseband))
    reference = wanted * direction
    clipped = np.minimum(wanted, clip_v) * direction
    gain = np.vdot(reference, clipped) / np.vdot(reference, reference)
    clip_energy = np.sum(np.abs(clipped - gain * reference) ** 2)
    rounding_energy = np.count_nonzero(wanted < clip_v) * step_v ** 2 / 12.0
    return 10.0 * math.log10((clip_energy + rounding_energy) / np.sum(np.abs(gain * reference) ** 2))


# Quantisation floors

def test_linear_channel_gives_8bit_floor(baseband):
    figures = evm.evm_from_response(linear_channel(), baseband=baseband)
    expected = quantisation_floor_db(baseband, 255 * STEP_V, STEP_V)
    print(f"linear: evm_db {figures['evm_db']:.3f}, uniform floor {expected:.3f}, papr_db {figures['papr_db']:.3f}")
    assert figures["evm_db"] == pytest.approx(expected, abs=FLOOR_TOLERANCE_DB)
    assert figures["peak_code"] == 255


def test_7bit_channel_sits_6db_above(baseband):
    seven_bit = STEP_V * 2.0 * np.floor(CODE / 2.0)
    figures = evm.evm_from_response(seven_bit, baseband=baseband)
    eight_bit = evm.evm_from_response(linear_channel(), baseband=baseband)
    expected = quantisation_floor_db(baseband, 254 * STEP_V, 2.0 * STEP_V)
    rise = figures["evm_db"] - eight_bit["evm_db"]
    print(f"7-bit: evm_db {figures['evm_db']:.3f}, uniform floor {expected:.3f}, {rise:.2f} dB over 8-bit")
    assert figures["evm_db"] == pytest.approx(expected, abs=FLOOR_TOLERANCE_DB)
    assert rise == pytest.approx(20.0 * math.log10(2.0 * 255 / 254), abs=FLOOR_TOLERANCE_DB)


# Compression

@pytest.mark.parametrize("drive_db", [0.0, 3.0, 6.0])
def test_hard_clip_matches_clipped_envelope(baseband, drive_db):
    clip_code = 160
    clipped = STEP_V * np.minimum(CODE, clip_code).astype(complex)
    figures = evm.evm_from_response(clipped, drive_db=drive_db, baseband=baseband)
    expected = clipped_evm_db(baseband, clip_code * STEP_V, drive_db, STEP_V)
    print(f"clip at {clip_code}, drive {drive_db} dB: evm_db {figures['evm_db']:.3f}, numpy {expected:.3f}")
    assert figures["evm_db"] == pytest.approx(expected, abs=FLOOR_TOLERANCE_DB)
    assert figures["peak_code"] == clip_code


def test_hard_clip_only_narrows_the_steps(baseband):
    clipped = STEP_V * np.minimum(CODE, 160).astype(complex)
    figures = evm.evm_from_response(clipped, baseband=baseband)
    linear = evm.evm_from_response(linear_channel(), baseband=baseband)
    rise = figures["evm_db"] - linear["evm_db"]
    print(f"clip at 160, no drive: {rise:.2f} dB over 8-bit")
    assert rise == pytest.approx(20.0 * math.log10(255 / 160), abs=FLOOR_TOLERANCE_DB)


# AM-PM pre-rotation

def am_pm_channel(offset_deg=30.0, slope_deg=0.1):
    return linear_channel() * np.exp(1j * np.radians(offset_deg + slope_deg * CODE))


def test_prerotation_restores_linear_evm(baseband):
    linear = evm.evm_from_response(linear_channel(), baseband=baseband)
    corrected = evm.evm_from_response(am_pm_channel(), baseband=baseband)
    uncorrected = evm.evm_from_response(am_pm_channel(), phase_correction=0.0, baseband=baseband)
    print(f"AM-PM 30 deg + 0.1 deg/code: corrected {corrected['evm_db']:.3f}, "
          f"uncorrected {uncorrected['evm_db']:.3f}, linear {linear['evm_db']:.3f}")
    assert corrected["evm_db"] == pytest.approx(linear["evm_db"], abs=SAME_TOLERANCE_DB)
    assert uncorrected["evm_db"] > corrected["evm_db"] + 10.0


@pytest.mark.parametrize("slope_deg", [0.1, -0.1])
def test_swapped_am_pm_sign_is_worse(baseband, slope_deg):
    channel = am_pm_channel(offset_deg=-20.0, slope_deg=slope_deg)
    right = evm.evm_from_response(channel, baseband=baseband)
    off = evm.evm_from_response(channel, phase_correction=0.0, baseband=baseband)
    swapped = evm.evm_from_response(channel, phase_correction=-1.0, baseband=baseband)
    print(f"AM-PM {slope_deg} deg/code: right {right['evm_db']:.3f}, off {off['evm_db']:.3f}, "
          f"swapped {swapped['evm_db']:.3f}")
    assert swapped["evm_db"] > off["evm_db"] + 3.0
    assert swapped["evm_db"] > right["evm_db"] + 10.0


# Command line

def test_command_prints_figures(tmp_path):
    amplitude = 6.8 * np.tanh(1.2 * CODE / 255.0) / np.tanh(1.2) + 1e-3
    phase = np.radians(6.0 * (CODE / 255.0) ** 2)
    path = write_codes(tmp_path / "codes.txt", amplitude * np.exp(1j * phase))
    start = time.monotonic()
    result = run_script(path)
    seconds = time.monotonic() - start
    print(f"compressing table: {result.stdout.strip()!r} in {seconds:.2f} s")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert list(figures) == ["evm_db", "evm_pct", "papr_db", "peak_code"]
    assert -60.0 < figures["evm_db"] < -30.0
    assert figures["evm_pct"] == pytest.approx(100.0 * 10.0 ** (figures["evm_db"] / 20.0), rel=1e-2)
    assert figures["peak_code"] == 255


def test_help_states_setup():
    result = run_script("--help")
    print(result.stdout)
    assert result.returncode == 0
    for fact in (f"{evm.SYMBOLS} random", f"roll-off {evm.ROLL_OFF}", f"{evm.OVERSAMPLING} samples a symbol",
                 f"seed {evm.SEED}", "phase path ideal"):
        assert fact in result.stdout


def good_rows():
    return [f"{code} {STEP_V * code:.9e} 0.000000000e+00 0.000000" for code in CODE]


def bad_table(kind):
    rows = good_rows()
    if kind == "empty":
        return None
    if kind == "comments_only":
        return []
    if kind == "garbled_row":
        rows[17] = "17 4.25x000e-01 0.000000000e+00 0.000000"
    elif kind == "short_row":
        rows[17] = "17 4.250000000e-01 0.000000000e+00"
    elif kind == "short_table":
        rows = rows[:255]
    elif kind == "long_table":
        rows.append(f"256 {STEP_V * 256:.9e} 0.000000000e+00 0.000000")
    elif kind == "nan_value":
        rows[40] = "40 nan 0.000000000e+00 0.000000"
    elif kind == "infinite_value":
        rows[40] = "40 1.000000000e+00 inf 0.000000"
    elif kind == "out_of_order":
        rows[20], rows[21] = rows[21], rows[20]
    elif kind == "falling":
        rows = [f"{code} {STEP_V * (255 - code):.9e} 0.000000000e+00 0.000000" for code in CODE]
    elif kind == "flat":
        rows = [f"{code} 1.000000000e+00 0.000000000e+00 0.000000" for code in CODE]
    return rows


@pytest.mark.parametrize("kind, message", [
    ("missing", "no such file"),
    ("empty", "no code rows"),
    ("comments_only", "no code rows"),
    ("garbled_row", "line 21: not a number"),
    ("short_row", "line 21: 3 fields"),
    ("short_table", "255 code rows, not 256"),
    ("long_table", "257 code rows, not 256"),
    ("nan_value", "line 44: value not finite"),
    ("infinite_value", "line 44: value not finite"),
    ("out_of_order", "line 24: codes out of order"),
    ("falling", "does not rise"),
    ("flat", "does not rise"),
])
def test_bad_table_fails(tmp_path, kind, message):
    path = tmp_path / f"{kind}.txt"
    if kind == "empty":
        path.write_text("")
    elif kind != "missing":
        write_codes(path, None, rows=bad_table(kind))
    result = run_script(path)
    print(f"{kind}: exit {result.returncode}, {result.stderr.strip()!r}")
    assert result.returncode != 0
    assert "evm_db" not in result.stdout
    errors = [line for line in result.stderr.splitlines() if line.startswith("evm: error:")]
    assert len(errors) == 1 and message in errors[0]
