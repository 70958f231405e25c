#!/usr/bin/env python3
# Brovane bench measurements

import argparse
import json
import math
import os
import re
import sys
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BENCHES = ("channel", "dnl", "band", "band_other")
REQUIRED_COLUMNS = ("time", "v(out)", "v(vddh)", "i(vvddh)", "v(vddl)", "i(vvddl)")
POINTS_PER_CYCLE = 256
STAIRCASE_CODES = tuple(range(0, 256, 16)) + (255,)
BAND_RIPPLE_MHZ = (1700, 1900, 2100, 2300, 2500, 2700)
VCAS_COLUMN = re.compile(r"^v\([^()]*\.vcas\)$")

# A check window repeats a measured window at least this much later, to show that it had settled
CHECK_OFFSET_S = 15e-9

# Zero output power is printed at this floor, to keep the figure a finite number.
POWER_FLOOR_DBM = -300.0


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class Window:
    name: str
    file: str
    code: int
    state: int
    carrier_hz: float
    start_s: float
    cycles: int
    serving: bool = True
    check_of: str | None = None

    @property
    def stop_s(self):
        return self.start_s + self.cycles / self.carrier_hz

    @property
    def mhz(self):
        return int(round(self.carrier_hz / 1e6))


@dataclass
class Measurement:
    window: Window
    phasor: complex
    vddh_w: float
    vddl_w: float
    vcas_v: float | None = None


@dataclass
class Waveforms:
    path: Path
    columns: dict

    @property
    def time(self):
        return self.columns["time"]

    @property
    def vcas(self):
        """Name of the cascode column, flat (v(vcas)) or inside the macro (v(xdut.vcas))."""
        if "v(vcas)" in self.columns:
            return "v(vcas)"
        nested = [name for name in self.columns if VCAS_COLUMN.match(name)]
        if len(nested) > 1:
            raise MeasureError(f"{self.path}: more than one cascode column ({', '.join(nested)})")
        return nested[0] if nested else None


# Power and ratios

def whole_cycles(cycles, where="window"):
    if isinstance(cycles, bool) or not isinstance(cycles, (int, float)):
        raise MeasureError(f"{where}: cycles must be a whole number, got {cycles!r}")
    if not math.isfinite(cycles) or cycles != int(cycles) or cycles < 1:
        raise MeasureError(f"{where}: cycles must be a whole number of at least 1, got {cycles!r}")
    return int(cycles)


def integrate(x, y):
    return float(np.sum(np.diff(x) * (y[1:] + y[:-1])) / 2.0)


def power_w(phasor, load_ohm):
    return abs(phasor) ** 2 / (2.0 * load_ohm)


def dbm(watts):
    if watts <= 0.0:
        return POWER_FLOOR_DBM
    return max(10.0 * math.log10(watts / 1e-3), POWER_FLOOR_DBM)


def db_ratio(numerator, denominator, what):
    if denominator <= 0.0:
        raise MeasureError(f"{what}: reference power is zero")
    if numerator <= 0.0:
        return POWER_FLOOR_DBM
    return 10.0 * math.log10(numerator / denominator)


# Window integrals

def window_grid(time, start_s, stop_s, points):
    """Uniform grid over the window merged with the data's own points inside it."""
    uniform = np.linspace(start_s, stop_s, points + 1)
    inside = time[(time > start_s) & (time < stop_s)]
    return np.union1d(uniform, inside)


def lockin(time, value, carrier_hz, start_s, cycles, points_per_cycle=POINTS_PER_CYCLE):
    """Phasor A = I - jQ of the carrier, so v = a cos(wt + phi) gives a exp(j phi)."""
    cycles = whole_cycles(cycles)
    span = cycles / carrier_hz
    grid = window_grid(time, start_s, start_s + span, cycles * points_per_cycle)
    sample = np.interp(grid, time, value)
    angle = 2.0 * math.pi * carrier_hz * grid
    in_phase = 2.0 / span * integrate(grid, sample * np.cos(angle))
    quadrature = 2.0 / span * integrate(grid, sample * np.sin(angle))
    return complex(in_phase, -quadrature)


def window_mean(time, value, start_s, stop_s, points):
    grid = window_grid(time, start_s, stop_s, points)
    return integrate(grid, np.interp(grid, time, value)) / (stop_s - start_s)


def supply_power(time, voltage, current, start_s, stop_s, points=1024):
    """Mean delivered power; ngspice gives a delivering source a negative current."""
    grid = window_grid(time, start_s, stop_s, points)
    delivered = np.interp(grid, time, voltage) * -np.interp(grid, time, current)
    return integrate(grid, delivered) / (stop_s - start_s)


# Data files

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _scan_rows(path, header_line, width):
    """Walk the rows after the header and raise on the first bad one."""
    with open(path, encoding="utf-8", errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            if number <= header_line or not line.strip():
                continue
            fields = line.split()
            if len(fields) != width:
                raise MeasureError(
                    f"{path}:{number}: row has {len(fields)} values, the header has {width} columns")
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise MeasureError(f"{path}:{number}: non-numeric value {field!r}") from None


def _row_line(path, header_line, row):
    """File line number of data row `row` (0-based), skipping blank lines."""
    with open(path, encoding="utf-8", errors="replace") as handle:
        count = -1
        for number, line in enumerate(handle, start=1):
            if number <= header_line or not line.strip():
                continue
            count += 1
            if count == row:
                return number
    return header_line + row + 1


def read_waveforms(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: data file not found")

    # Read header
    header_line = 0
    names = []
    try:
        with open(path, encoding="utf-8") as handle:
            for number, line in enumerate(handle, start=1):
                if line.strip():
                    header_line = number
                    names = line.lower().split()
                    break
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    if not names:
        raise MeasureError(f"{path}: empty file, expected a header line of vector names")
    if _is_number(names[0]):
        raise MeasureError(
            f"{path}:{header_line}: no header line of vector names (the deck must set wr_vecnames)")
    for name in names:
        if names.count(name) > 1:
            hint = " (the deck must set wr_singlescale)" if name == "time" else ""
            raise MeasureError(f"{path}:{header_line}: column {name} appears more than once{hint}")
    missing = [name for name in REQUIRED_COLUMNS if name not in names]
    if missing:
        raise MeasureError(
            f"{path}:{header_line}: missing column {', '.join(missing)}; header has {' '.join(names)}")

    # Read rows
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            table = np.loadtxt(path, skiprows=header_line, comments=None, ndmin=2, encoding="utf-8")
    except (ValueError, UnicodeDecodeError) as error:
        _scan_rows(path, header_line, len(names))
        raise MeasureError(f"{path}: unreadable data ({error})") from None
    if table.size == 0:
        raise MeasureError(f"{path}: no data rows after the header")
    if table.shape[1] != len(names):
        _scan_rows(path, header_line, len(names))
        raise MeasureError(f"{path}: rows have {table.shape[1]} values, the header has {len(names)}")
    if table.shape[0] < 2:
        raise MeasureError(f"{path}: only one data row")

    # Check values and time
    finite = np.isfinite(table)
    if not finite.all():
        row, column = np.argwhere(~finite)[0]
        line = _row_line(path, header_line, row)
        raise MeasureError(f"{path}:{line}: {names[column]} is {table[row, column]}")
    time = table[:, names.index("time")]
    stalls = np.nonzero(np.diff(time) <= 0.0)[0]
    if stalls.size:
        row = stalls[0] + 1
        line = _row_line(path, header_line, row)
        raise MeasureError(
            f"{path}:{line}: time {time[row]:.9g} does not rise past {time[row - 1]:.9g}")

    columns = {name: table[:, index] for index, name in enumerate(names)}
    return Waveforms(path, columns)


# Schedule

def _number(entry, key, where, positive=False):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{where}: {key} must be a number, got {value!r}")
    if positive and value <= 0:
        raise MeasureError(f"{where}: {key} must be positive, got {value!r}")
    return float(value)


def _integer(entry, key, where, allowed):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value not in allowed:
        raise MeasureError(f"{where}: {key} must be an integer in {allowed[0]}..{allowed[-1]}, got {value!r}")
    return value


def load_schedule(path, bench):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: schedule not found")
    try:
        schedule = json.loads(path.read_text(encoding="utf-8"))
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(schedule, dict):
        raise MeasureError(f"{path}: expected a JSON object")
    if schedule.get("bench") != bench:
        raise MeasureError(f"{path}: schedule is for bench {schedule.get('bench')!r}, not {bench!r}")
    load_ohm = _number(schedule, "load_ohm", str(path), positive=True)
    entries = schedule.get("windows")
    if not isinstance(entries, list) or not entries:
        raise MeasureError(f"{path}: no windows")

    windows = []
    for index, entry in enumerate(entries):
        where = f"{path}: window {index}"
        if not isinstance(entry, dict):
            raise MeasureError(f"{where}: expected an object")
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise MeasureError(f"{where}: missing name")
        where = f"{path}: window {name}"
        file = entry.get("file")
        if not isinstance(file, str) or not file:
            raise MeasureError(f"{where}: missing file")
        serving = entry.get("serving")
        if not isinstance(serving, bool):
            raise MeasureError(f"{where}: serving must be true or false, got {serving!r}")
        check_of = entry.get("check_of")
        if check_of is not None and (not isinstance(check_of, str) or not check_of):
            raise MeasureError(f"{where}: check_of must name a window, got {check_of!r}")
        windows.append(Window(
            name=name,
            file=file,
            code=_integer(entry, "code", where, range(256)),
            state=_integer(entry, "state", where, range(2)),
            carrier_hz=_number(entry, "carrier_hz", where, positive=True),
            start_s=_number(entry, "start_s", where),
            cycles=whole_cycles(entry.get("cycles"), where),
            serving=serving,
            check_of=check_of,
        ))
    names = [window.name for window in windows]
    for name in names:
        if names.count(name) > 1:
            raise MeasureError(f"{path}: window name {name} appears more than once")
    check_pairs(windows, path)
    return load_ohm, windows


def check_pairs(windows, path):
    """Each check window repeats one measured window of its run at least CHECK_OFFSET_S later."""
    by_name = {window.name: window for window in windows}
    checked = set()
    for check in windows:
        if check.check_of is None:
            continue
        where = f"{path}: window {check.name}"
        first = by_name.get(check.check_of)
        if first is None:
            raise MeasureError(f"{where}: check_of names no window ({check.check_of})")
        if first.check_of is not None:
            raise MeasureError(f"{where}: check_of names {first.name}, which is itself a check window")
        if first.name in checked:
            raise MeasureError(f"{where}: {first.name} has more than one check window")
        checked.add(first.name)
        for field in ("file", "code", "state", "carrier_hz", "cycles", "serving"):
            if getattr(check, field) != getattr(first, field):
                raise MeasureError(f"{where}: {field} differs from that of {first.name}, which it checks")
        # Allow a millionth of a period, for the rounding of the schedule's times
        offset = check.start_s - first.start_s
        if offset < CHECK_OFFSET_S - 1e-6 / first.carrier_hz:
            raise MeasureError(
                f"{where}: starts {offset * 1e9:.3f} ns after {first.name}, less than "
                f"{CHECK_OFFSET_S * 1e9:.0f} ns")


def load_vcas_step(path):
    """The vcas step record of a schedule: before_s, step_s and stop_s, in order."""
    path = Path(path)
    try:
        schedule = json.loads(path.read_text(encoding="utf-8"))
    except (OSError, json.JSONDecodeError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: unreadable schedule ({error})") from None
    record = schedule.get("vcas_step") if isinstance(schedule, dict) else None
    if not isinstance(record, dict):
        raise MeasureError(f"{path}: no vcas_step record")
    where = f"{path}: vcas_step"
    file = record.get("file")
    if not isinstance(file, str) or not file:
        raise MeasureError(f"{where}: missing file")
    times = [_number(record, key, where) for key in ("before_s", "step_s", "stop_s")]
    if not times[0] < times[1] < times[2]:
        raise MeasureError(f"{where}: before_s, step_s and stop_s are not in order")
    return file, times


def vcas_step_mv(waves, before_s, step_s, stop_s):
    """Largest excursion of vcas after a code step against its mean before, in mV.

    A sag reads positive and a rise negative, whichever is larger.
    """
    if not waves.vcas:
        raise MeasureError(f"{waves.path}: no cascode column")
    time = waves.time
    if before_s < time[0] or stop_s > time[-1]:
        raise MeasureError(f"{waves.path}: vcas step {before_s:.9g} s to {stop_s:.9g} s lies outside the run")
    vcas = waves.columns[waves.vcas]
    before = window_mean(time, vcas, before_s, step_s, POINTS_PER_CYCLE)
    after = (time >= step_s) & (time <= stop_s)
    if after.sum() < 2:
        raise MeasureError(f"{waves.path}: fewer than two samples after the vcas step")
    sag = before - float(vcas[after].min())
    rise = float(vcas[after].max()) - before
    return 1e3 * (sag if sag >= rise else -rise)


# Window measurement

def measure_window(waves, window):
    time = waves.time

    # Allow a millionth of a period at the ends, because a deck may stop exactly on the last edge.
    slack = 1e-6 / window.carrier_hz
    if window.start_s < time[0] - slack or window.stop_s > time[-1] + slack:
        raise MeasureError(
            f"window {window.name}: {window.start_s:.9g} s to {window.stop_s:.9g} s lies outside "
            f"{waves.path} ({time[0]:.9g} s to {time[-1]:.9g} s)")
    start = max(window.start_s, time[0])
    stop = min(window.stop_s, time[-1])

    # Cut the rows around the window
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(time, stop, side="left")) + 1, time.size)
    columns = {name: values[first:last] for name, values in waves.columns.items()}
    time = columns["time"]

    points = window.cycles * POINTS_PER_CYCLE
    vcas = None
    if waves.vcas:
        vcas = window_mean(time, columns[waves.vcas], start, stop, points)
    return Measurement(
        window=window,
        phasor=lockin(time, columns["v(out)"], window.carrier_hz, window.start_s, window.cycles),
        vddh_w=supply_power(time, columns["v(vddh)"], columns["i(vvddh)"], start, stop, points),
        vddl_w=supply_power(time, columns["v(vddl)"], columns["i(vvddl)"], start, stop, points),
        vcas_v=vcas,
    )


def measure_all(windows, folder, report=None):
    cache = {}
    results = []
    for window in windows:
        if window.file not in cache:
            cache[window.file] = read_waveforms(Path(folder) / window.file)
            if report:
                rows = cache[window.file].time.size
                report(f"read {window.file}: {rows} rows")
        results.append(measure_window(cache[window.file], window))
    return results


# Lookup

def pick(measurements, code, state, bench):
    found = [m for m in measurements if m.window.code == code and m.window.state == state]
    if not found:
        raise MeasureError(f"{bench}: no window at code {code} in state {state}")
    if len(found) > 1:
        names = ", ".join(m.window.name for m in found)
        raise MeasureError(f"{bench}: more than one window at code {code} in state {state} ({names})")
    return found[0]


def staircase_state(measurements, bench):
    zero = [m for m in measurements if m.window.code == 0]
    if not zero:
        raise MeasureError(f"{bench}: no window at code 0, which sets the staircase state")
    if len(zero) > 1:
        names = ", ".join(m.window.name for m in zero)
        raise MeasureError(f"{bench}: more than one window at code 0 ({names})")
    return zero[0].window.state


def same_carrier(measurements, bench):
    carriers = sorted({m.window.carrier_hz for m in measurements})
    if len(carriers) > 1:
        raise MeasureError(f"{bench}: staircase windows use more than one carrier ({carriers})")


def step_ratios(phasors):
    """Each step projected on the overall direction, over the mean step."""
    phasors = np.asarray(phasors, dtype=complex)
    total = phasors[-1] - phasors[0]
    if abs(total) == 0.0:
        raise MeasureError("staircase: the first and last codes give the same output")
    steps = np.diff(phasors)
    direction = total / abs(total)
    mean_step = abs(total) / steps.size
    return (steps * np.conj(direction)).real / mean_step


def carry_dnl(phasor_by_code):
    """DNL of the 15 carries 16m-1 to 16m against the mean step of their segment."""
    result = []
    for segment in range(1, 16):
        top = 16 * segment
        carry = phasor_by_code[top] - phasor_by_code[top - 1]
        mean_step = (phasor_by_code[top] - phasor_by_code[top - 16]) / 16.0
        if abs(mean_step) == 0.0:
            raise MeasureError(f"dnl: codes {top - 16} and {top} give the same output")
        dnl = (carry * mean_step.conjugate()).real / abs(mean_step) ** 2 - 1.0
        result.append((top, dnl))
    return result


def worst_carry(dnl_by_code):
    """Largest |DNL|; a tie goes to the lower code."""
    worst_code, worst = dnl_by_code[0]
    for code, dnl in dnl_by_code[1:]:
        if abs(dnl) > abs(worst):
            worst_code, worst = code, dnl
    return worst_code, abs(worst)


# Bench figures

def serving_window(measurements, bench, where):
    """The one window of a point in the state that the band table gives it."""
    found = [m for m in measurements if m.window.serving]
    if not found:
        raise MeasureError(f"{bench}: no window in the band table's state {where}")
    if len(found) > 1:
        names = ", ".join(m.window.name for m in found)
        raise MeasureError(f"{bench}: more than one window in the band table's state {where} ({names})")
    return found[0]


def without_checks(measurements, bench):
    """The measurements of a bench that reads no check windows."""
    checks = [m.window.name for m in measurements if m.window.check_of is not None]
    if checks:
        raise MeasureError(f"{bench}: the schedule has check windows ({', '.join(checks)}), "
                           f"which only the band benches read")
    return measurements


def channel_figures(measurements, load_ohm):
    measurements = without_checks(measurements, "channel")
    state = staircase_state(measurements, "channel")
    full = [m for m in measurements if m.window.code == 255]
    best = serving_window(full, "channel", "at code 255")
    if best.window.state != state:
        raise MeasureError(f"channel: the staircase runs in state {state}, "
                           f"but the band table gives state {best.window.state}")
    best_power = power_w(best.phasor, load_ohm)
    if best.vddh_w <= 0.0:
        raise MeasureError(f"channel: VDDH power of window {best.window.name} is not positive")

    stairs = [pick(measurements, code, state, "channel") for code in STAIRCASE_CODES]
    same_carrier(stairs, "channel")
    zero = stairs[0]
    middle = pick(measurements, 128, state, "channel")
    if middle.vddh_w <= 0.0:
        raise MeasureError(f"channel: VDDH power of window {middle.window.name} is not positive")

    figures = {
        "pout_dbm": dbm(best_power),
        "de_pct": 100.0 * best_power / best.vddh_w,
        "ptotal_mw": 1e3 * (best.vddh_w + best.vddl_w),
        "pvddh_mw": 1e3 * best.vddh_w,
        "pvddl_mw": 1e3 * best.vddl_w,
        "code0_dbc": db_ratio(power_w(zero.phasor, load_ohm), best_power, "channel code0_dbc"),
        "de128_pct": 100.0 * power_w(middle.phasor, load_ohm) / middle.vddh_w,
        "total_eff_pct": 100.0 * best_power / (best.vddh_w + best.vddl_w),
        "total_eff128_pct": 100.0 * power_w(middle.phasor, load_ohm) / (middle.vddh_w + middle.vddl_w),
        "step_ratio_min": float(step_ratios([m.phasor for m in stairs]).min()),
    }

    # Add output curve
    curve = sorted((m for m in measurements if m.window.state == state), key=lambda m: m.window.code)
    for measurement in curve:
        name = f"pout_{measurement.window.code}_dbm"
        if name in figures:
            raise MeasureError(f"channel: more than one window at code {measurement.window.code} in state {state}")
        figures[name] = dbm(power_w(measurement.phasor, load_ohm))
    return figures


def dnl_figures(measurements, load_ohm):
    measurements = without_checks(measurements, "dnl")
    state = staircase_state(measurements, "dnl")
    codes = [0] + [code for segment in range(1, 16) for code in (16 * segment - 1, 16 * segment)]
    table = {code: pick(measurements, code, state, "dnl") for code in codes}
    same_carrier(list(table.values()), "dnl")

    dnl_by_code = carry_dnl({code: m.phasor for code, m in table.items()})
    worst_code, worst = worst_carry(dnl_by_code)
    figures = {"dnl_max_lsb": worst, "dnl_worst_code": worst_code}
    for code, dnl in dnl_by_code:
        figures[f"dnl_{code}_lsb"] = dnl

    # Add cascode shift when saved
    if all(m.vcas_v is not None for m in table.values()):
        shifts = [abs(table[16 * m].vcas_v - table[16 * m - 1].vcas_v) for m in range(1, 16)]
        figures["vcas_pair_mv"] = 1e3 * max(shifts)
    return figures


def band_points(measurements, load_ohm, bench):
    """Output, drain efficiency and settling of every full-code point and state.

    Each point's settling is its output in its check window less that in its
    measured window, in dB; settle_db is the largest change in either direction.
    Returns the figures and the measured windows by (MHz, state).
    """
    full = [m for m in measurements if m.window.code == 255 and m.window.check_of is None]
    if not full:
        raise MeasureError(f"{bench}: no code-255 window")
    checks = {m.window.check_of: m for m in measurements if m.window.check_of is not None}
    by_point = {}
    for measurement in full:
        key = (measurement.window.mhz, measurement.window.state)
        if key in by_point:
            raise MeasureError(
                f"{bench}: more than one window at {key[0]} MHz in state {key[1]} "
                f"({by_point[key].window.name}, {measurement.window.name})")
        by_point[key] = measurement

    # Print every point and state
    figures = {}
    changes = []
    for (mhz, state), point in sorted(by_point.items()):
        if point.vddh_w <= 0.0:
            raise MeasureError(f"{bench}: VDDH power of window {point.window.name} is not positive")
        level = dbm(power_w(point.phasor, load_ohm))
        figures[f"p_{mhz}_s{state}_dbm"] = level
        figures[f"de_{mhz}_s{state}_pct"] = 100.0 * power_w(point.phasor, load_ohm) / point.vddh_w
        check = checks.get(point.window.name)
        if check is None:
            raise MeasureError(f"{bench}: window {point.window.name} has no check window")
        change = db_ratio(power_w(check.phasor, load_ohm), power_w(point.phasor, load_ohm),
                          f"{bench} settling of {point.window.name}")
        figures[f"settle_{mhz}_s{state}_db"] = change
        changes.append(abs(change))
    return {"settle_db": max(changes), **figures}, by_point


def band_figures(measurements, load_ohm):
    figures, by_point = band_points(measurements, load_ohm, "band")

    # Judge the band in the band table's state
    full = list(by_point.values())
    table = {}
    for mhz in sorted({key[0] for key in by_point}):
        point = serving_window([m for m in full if m.window.mhz == mhz], "band", f"at {mhz} MHz")
        table[mhz] = dbm(power_w(point.phasor, load_ohm))
        figures[f"table_{mhz}_dbm"] = table[mhz]
        figures[f"table_{mhz}_state"] = point.window.state
    missing = [mhz for mhz in BAND_RIPPLE_MHZ if mhz not in table]
    if missing:
        raise MeasureError(f"band: no code-255 window at {', '.join(map(str, missing))} MHz")
    ripple = [table[mhz] for mhz in BAND_RIPPLE_MHZ]
    return {"ripple_db": max(ripple) - min(ripple), **figures}


def band_other_figures(measurements, load_ohm):
    """Points in the state that the band table does not give them."""
    figures, by_point = band_points(measurements, load_ohm, "band_other")
    serving = [point.window.name for point in by_point.values() if point.window.serving]
    if serving:
        raise MeasureError(f"band_other: window {', '.join(serving)} is in the band table's state")
    return figures


FIGURES = {"channel": channel_figures, "dnl": dnl_figures, "band": band_figures,
           "band_other": band_other_figures}


# Command line

def format_value(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def run(bench, schedule_path, folder, report=None):
    load_ohm, windows = load_schedule(schedule_path, bench)
    if report:
        plural = "" if len(windows) == 1 else "s"
        report(f"{bench}: {len(windows)} window{plural} from {schedule_path}")
    measurements = measure_all(windows, folder, report)
    figures = FIGURES[bench](measurements, load_ohm)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a Brovane bench from its ngspice waveforms.")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--schedule", help="schedule JSON (default benches/stimulus/BENCH.json)")
    parser.add_argument("--dir", help="folder of the data files (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    def report(message):
        print(f"measure: {message}", file=sys.stderr, flush=True)

    try:
        folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("no data folder: give --dir or set SIGNOFF_DIR")
        if not Path(folder).is_dir():
            raise MeasureError(f"{folder}: data folder not found")
        schedule = arguments.schedule or f"benches/stimulus/{arguments.bench}.json"
        figures = run(arguments.bench, schedule, folder, report)
    except MeasureError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
