#!/usr/bin/env python3
# Brovane 256-QAM EVM

import argparse
import math
import sys
from pathlib import Path

import numpy as np

CODES = 256
ORDER = 256
SYMBOLS = 4096
ROLL_OFF = 0.25
OVERSAMPLING = 8
SPAN_SYMBOLS = 16
SEED = 1

SETUP = f"""\
set-up:
  {SYMBOLS} random {ORDER}-QAM symbols, seed {SEED}
  root-raised-cosine pulse, roll-off {ROLL_OFF}, {OVERSAMPLING} samples a symbol,
  truncated to {SPAN_SYMBOLS} symbols and applied circularly, so that no sample
  sits in a start-up or tail transient
  envelope peak, over all samples, mapped to the largest amplitude of the table
  lookup predistortion: for each sample, the code of nearest model amplitude
  among codes 0 to the code of largest amplitude (inverse AM-AM), and the phase
  pre-rotated by minus the model's phase at that code (inverse AM-PM)
  phase path ideal: the carrier is phase-modulated upstream of the macro
  EVM over every sample of the waveform against the ideal shaped waveform,
  after a least-squares complex gain, as 20 log10 of RMS error over RMS
  reference; no receive filter

  The error counts at every sample, not behind a receive filter, so that the
  figure does not hang on an assumed code rate. Behind a matched filter, white
  rounding error falls by the oversampling ratio (about 9 dB at 8 samples a
  symbol), so this figure is the pessimistic one. The symbol instants of a
  raised-cosine waveform alone would not do: the envelope there takes only a
  few dozen values, the rounding to codes is not uniform, and the figure moves
  by about 1 dB for a 0.1 dB change of scale."""


class CodesError(Exception):
    pass


# Read the code table

def load_codes(path):
    """Complex output phasor (volts peak) at codes 0 to 255 from a codes_tb.sv file."""
    path = Path(path)
    if not path.is_file():
        raise CodesError(f"{path}: no such file")
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise CodesError(f"{path}: cannot read ({error})") from error

    # Parse the rows
    codes = []
    phasors = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        fields = stripped.split()
        if len(fields) != 4:
            raise CodesError(f"{path}: line {number}: {len(fields)} fields, not 4 (code re_v im_v pout_dbm)")
        try:
            code = int(fields[0])
            values = [float(field) for field in fields[1:]]
        except ValueError as error:
            raise CodesError(f"{path}: line {number}: not a number ({stripped})") from error
        if not all(math.isfinite(value) for value in values):
            raise CodesError(f"{path}: line {number}: value not finite ({stripped})")
        if code != len(codes):
            raise CodesError(f"{path}: line {number}: codes out of order (code {code} where {len(codes)} was due)")
        codes.append(code)
        phasors.append(complex(values[0], values[1]))

    # Check the count and the shape
    if not codes:
        raise CodesError(f"{path}: no code rows")
    if len(codes) != CODES:
        raise CodesError(f"{path}: {len(codes)} code rows, not {CODES}")
    response = np.array(phasors)
    check_response(response, path)
    return response


def check_response(response, source="table"):
    """Demand an amplitude that rises overall: its largest value in the upper half of the codes."""
    amplitude = np.abs(response)
    peak_code = int(np.argmax(amplitude))
    if peak_code < CODES // 2 or amplitude[peak_code] <= amplitude[0]:
        raise CodesError(
            f"{source}: output amplitude does not rise with code "
            f"(largest {amplitude[peak_code]:.6g} V at code {peak_code})")


# Build the wanted signal

def qam_symbols(count=SYMBOLS, order=ORDER, seed=SEED):
    side = int(round(math.sqrt(order)))
    levels = 2.0 * np.arange(side) - (side - 1)
    generator = np.random.default_rng(seed)
    indices = generator.integers(0, order, count)
    return levels[indices % side] + 1j * levels[indices // side]


def root_raised_cosine(roll_off=ROLL_OFF, oversampling=OVERSAMPLING, span=SPAN_SYMBOLS):
    """Taps at t = k / oversampling symbols for |k| <= span * oversampling / 2, unit energy."""
    half = span * oversampling // 2
    time = np.arange(-half, half + 1) / oversampling
    beta = roll_off
    denominator = np.pi * time * (1.0 - (4.0 * beta * time) ** 2)
    singular = np.abs(denominator) < 1e-9
    safe = np.where(singular, 1.0, denominator)
    taps = (np.sin(np.pi * time * (1.0 - beta))
            + 4.0 * beta * time * np.cos(np.pi * time * (1.0 + beta))) / safe

    # Take the limits at t = 0 and t = 1 / (4 roll-off)
    taps = np.where(np.abs(time) < 1e-12, 1.0 - beta + 4.0 * beta / np.pi, taps)
    if beta > 0.0:
        edge = singular & (np.abs(time) > 1e-12)
        limit = beta / math.sqrt(2.0) * ((1.0 + 2.0 / np.pi) * math.sin(np.pi / (4.0 * beta))
                                          + (1.0 - 2.0 / np.pi) * math.cos(np.pi / (4.0 * beta)))
        taps = np.where(edge, limit, taps)
    return taps / np.sqrt(np.sum(taps ** 2))


def shaped_baseband(symbols=None, oversampling=OVERSAMPLING):
    """Root-raised-cosine waveform with symbol k centred on sample k * oversampling."""
    if symbols is None:
        symbols = qam_symbols()
    length = len(symbols) * oversampling
    impulses = np.zeros(length, dtype=complex)
    impulses[::oversampling] = symbols

    # Wrap the pulse around sample zero for a circular filter
    taps = root_raised_cosine(oversampling=oversampling)
    half = len(taps) // 2
    kernel = np.zeros(length)
    kernel[:half + 1] = taps[half:]
    kernel[-half:] = taps[:half]
    return np.fft.ifft(np.fft.fft(impulses) * np.fft.fft(kernel))


# Predistort and transmit

def lookup_codes(response, wanted_amplitude):
    """Code of nearest model amplitude, searched over codes 0 to the code of largest amplitude."""
    amplitude = np.abs(response)
    peak_code = int(np.argmax(amplitude))
    candidates = amplitude[:peak_code + 1]
    order = np.argsort(candidates, kind="stable")
    ladder = candidates[order]
    upper = np.clip(np.searchsorted(ladder, wanted_amplitude), 1, len(ladder) - 1)
    lower = upper - 1
    nearer = np.where(wanted_amplitude - ladder[lower] <= ladder[upper] - wanted_amplitude, lower, upper)
    return order[nearer]


def transmit(response, baseband, drive_db=0.0, phase_correction=1.0):
    """Channel output for a baseband waveform, and the codes it used.

    drive_db puts the envelope peak that far above the table's largest amplitude.
    phase_correction scales the AM-PM pre-rotation: 1 inverts the AM-PM, 0 leaves
    it out, -1 turns it the wrong way.
    """
    response = np.asarray(response, dtype=complex)

    # Scale the envelope peak to the top amplitude
    envelope = np.abs(baseband)
    top = np.max(np.abs(response))
    wanted = envelope * (top / np.max(envelope)) * 10.0 ** (drive_db / 20.0)

    # Pick the codes and pre-rotate
    codes = lookup_codes(response, wanted)
    am_pm = np.angle(response[codes])
    output = response[codes] * np.exp(1j * (np.angle(baseband) - phase_correction * am_pm))
    return output, codes


# Measure

def evm_ratio(output, reference):
    """RMS error over RMS reference after the least-squares complex gain."""
    gain = np.vdot(reference, output) / np.vdot(reference, reference)
    if gain == 0.0:
        raise CodesError("output has no part along the reference")
    error = output - gain * reference
    return float(np.sqrt(np.sum(np.abs(error) ** 2) / np.sum(np.abs(gain * reference) ** 2)))


def evm_from_response(response, drive_db=0.0, phase_correction=1.0, baseband=None):
    """Figures of the predistorted channel, from its complex output at each code."""
    response = np.asarray(response, dtype=complex)
    if response.shape != (CODES,) or not np.all(np.isfinite(response)):
        raise CodesError(f"response must be {CODES} finite phasors")
    check_response(response)
    if baseband is None:
        baseband = shaped_baseband()

    output, codes = transmit(response, baseband, drive_db, phase_correction)
    ratio = evm_ratio(output, baseband)
    power = np.abs(baseband) ** 2
    return {
        "evm_db": 20.0 * math.log10(ratio),
        "evm_pct": 100.0 * ratio,
        "papr_db": 10.0 * math.log10(np.max(power) / np.mean(power)),
        "peak_code": int(codes[np.argmax(np.abs(baseband))]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="evm.py",
        description="256-QAM EVM of the Brovane channel after static lookup predistortion, "
                    "from the model's output at every code (model/codes_tb.sv).",
        epilog=SETUP,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("codes", help="code table written by model/codes_tb.sv")
    arguments = parser.parse_args(argv)

    try:
        response = load_codes(arguments.codes)
        print(f"evm: {CODES} codes from {arguments.codes}", file=sys.stderr, flush=True)
        figures = evm_from_response(response)
    except CodesError as error:
        print(f"evm: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.3f}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
