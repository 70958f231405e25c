#!/usr/bin/env python3
"""Brovane datasheet curves"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FIGURE_LINE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?\d+)?|-?inf|nan)\s*$", re.MULTILINE)
BAND_MHZ = (1700, 1900, 2100, 2200, 2300, 2500, 2700)
DNL_LIMIT_LSB = 0.5
STYLE = {"figure.figsize": (6.0, 3.6), "figure.dpi": 110, "font.size": 9, "axes.grid": True,
         "grid.alpha": 0.3}


class PlotError(Exception):
    pass


def progress(message):
    print(f"datasheet_plots: {message}", file=sys.stderr, flush=True)


# Run records

def figures_of(log):
    """Every "name = number" line of a bench log, the last one winning."""
    log = Path(log)
    if not log.is_file():
        raise PlotError(f"{log}: not found")
    figures = {name: float(value) for name, value in FIGURE_LINE.findall(log.read_text(errors="replace"))}
    if not figures:
        raise PlotError(f"{log}: no figures")
    return figures


def need(figures, name, where):
    if name not in figures:
        raise PlotError(f"{where}: no figure {name}")
    return figures[name]


def read_model_codes(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            code, real, imaginary, _ = line.split()
            rows.append((int(code), complex(float(real), float(imaginary))))
    if [code for code, _ in rows] != list(range(256)):
        raise PlotError(f"{path}: expected codes 0 to 255")
    return [value for _, value in rows]


def read_table(path):
    segments = {}
    lsbs = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in ("segment", "lsb"):
            target = segments if fields[0] == "segment" else lsbs
            target[int(fields[1])] = complex(float(fields[2]), float(fields[3]))
    if len(segments) != 16 or len(lsbs) != 4:
        raise PlotError(f"{path}: expected 16 segment and 4 lsb rows")
    return segments, lsbs


def read_yield(path):
    with open(path, newline="") as handle:
        rows = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))]
    if not rows:
        raise PlotError(f"{path}: no seeds")
    return rows


def dbm(phasor, load_ohm=50.0):
    power = abs(phasor) ** 2 / (2 * load_ohm)
    return 10 * math.log10(power / 1e-3) if power > 0 else -300.0


# Curves

def plot_band(band, other, out):
    """The band table's points (band bench) and the other state beside the crossover (band_other)."""
    figures = figures_of(band / "post.log")
    for name, value in figures_of(other / "post.log").items():
        if name.startswith(("p_", "de_")):
            figures[name] = value
    fig, (left, right) = plt.subplots(1, 2)
    for state, label in ((1, "band_sel 1 (Ct and Cn in)"), (0, "band_sel 0")):
        mhz = [value for value in BAND_MHZ if f"p_{value}_s{state}_dbm" in figures]
        left.plot([value / 1e3 for value in mhz], [figures[f"p_{value}_s{state}_dbm"] for value in mhz],
                  "o-", label=label)
        right.plot([value / 1e3 for value in mhz], [need(figures, f"de_{value}_s{state}_pct", band) for value in mhz],
                   "o-", label=label)
    left.axhline(16, color="k", lw=0.8, ls="--")
    left.set(xlabel="Carrier (GHz)", ylabel="Output power (dBm)", title="Full code")
    right.axhline(25, color="k", lw=0.8, ls="--")
    right.set(xlabel="Carrier (GHz)", ylabel="Drain efficiency (%)", title="Full code")
    left.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def plot_am(channel, out):
    model = read_model_codes(channel / "model_codes.txt")
    segments, _ = read_table(channel / "model.table")
    figures = figures_of(channel / "command.log")
    reference = model[255]
    full = abs(reference)
    phase_zero = math.degrees(math.atan2(model[16].imag, model[16].real))

    def phase(value):
        return (math.degrees(math.atan2(value.imag, value.real)) - phase_zero + 180) % 360 - 180

    fig, (left, right) = plt.subplots(1, 2)
    codes = list(range(256))
    left.plot(codes, [abs(value) / full for value in model], "-", label="model")
    left.plot(codes, [code / 255 for code in codes], ":", color="grey", label="linear")
    left.plot(list(segments), [abs(value) / full for value in segments.values()], "o", ms=3,
              label="transistors (table)")
    left.set(xlabel="Code", ylabel="Output amplitude / full code", title="AM-AM")
    left.legend(fontsize=8)
    right.plot(codes[1:], [phase(value) for value in model[1:]], "-", label="model")
    right.plot(list(segments)[1:], [phase(value) for value in list(segments.values())[1:]], "o", ms=3,
               label="transistors (table)")
    right.set(xlabel="Code", ylabel="Output phase against code 16 (deg)", title="AM-PM")
    right.legend(fontsize=8)
    fig.suptitle(f"2.2 GHz, tt; model full code {need(figures, 'model_pout_dbm', channel):.2f} dBm", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def plot_staircase(channel, out):
    figures = figures_of(channel / "command.log")
    model = read_model_codes(channel / "model_codes.txt")
    codes = sorted(int(name[5:-4]) for name in figures if re.fullmatch(r"pout_\d+_dbm", name))
    if len(codes) < 17:
        raise PlotError(f"{channel}: only {len(codes)} codes of the staircase")
    fig, axis = plt.subplots()
    axis.plot(range(1, 256), [dbm(value) for value in model[1:]], "-", label="model")
    axis.plot([code for code in codes if code], [figures[f"pout_{code}_dbm"] for code in codes if code], "o", ms=3,
              label="transistors")
    axis.set(xlabel="Code", ylabel="Output power (dBm)", title="Code staircase at 2.2 GHz, tt")
    axis.set_ylim(-30, 24)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def plot_dnl(yield_csv, out):
    rows = read_yield(yield_csv)
    measured = [row for row in rows if row["result"] != "error"]
    carries = [16 * segment for segment in range(1, 16)]
    fig, axis = plt.subplots()
    for row in measured:
        axis.plot(carries, [float(row[f"dnl_{code}"]) for code in carries], "-", color="tab:blue", alpha=0.25, lw=0.8)
    means = [sum(float(row[f"dnl_{code}"]) for row in measured) / len(measured) for code in carries]
    axis.plot(carries, means, "o-", color="tab:red", ms=3, lw=1.2, label="mean over the seeds")
    axis.legend(fontsize=8, loc="upper right")
    for limit in (DNL_LIMIT_LSB, -DNL_LIMIT_LSB):
        axis.axhline(limit, color="k", lw=0.8, ls="--")
    passed = sum(1 for row in rows if row["result"] == "pass")
    axis.set(xlabel="Carry code 16m", ylabel="Carry DNL (LSB)",
             title=f"Carry DNL, ss_cold, extracted array, {len(rows)} seeds: {passed} pass")
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves from a signoff run and the yield table.")
    parser.add_argument("--run", default="build/signoff/brovane/spec", help="signoff run's spec folder")
    parser.add_argument("--yield-table", default="doc/yield.csv")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)
    run = Path(arguments.run)
    out = Path(arguments.out)
    plt.rcParams.update(STYLE)

    try:
        for name, make in (("band.png", lambda path: plot_band(run / "band" / "tt", run / "band_other" / "tt", path)),
                           ("am_am_pm.png", lambda path: plot_am(run / "channel" / "tt", path)),
                           ("staircase.png", lambda path: plot_staircase(run / "channel" / "tt", path)),
                           ("dnl.png", lambda path: plot_dnl(arguments.yield_table, path))):
            progress(f"drawing {out / name}")
            make(out / name)
    except (PlotError, OSError, KeyError, ValueError) as error:
        print(f"datasheet_plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
