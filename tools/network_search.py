#!/usr/bin/env python3
# Search of the output network's values by AC nodal analysis

import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
NETWORK = ROOT / "spice" / "output_network.spice"
BENCH = ROOT / "benches" / "network_ac.sp"

FREQUENCIES = np.array([1.7e9, 1.9e9, 2.1e9, 2.2e9, 2.3e9, 2.5e9, 2.7e9])
CARRIER = 3
BAND = [0, 1, 2, 4, 5, 6]
Q = 12.0
LOAD = 50.0
SOURCE = np.pi * 1.6

# take the kit figures from the ngspice AC probes at tt, 2 V, switch width in um
# Device capacitance is the mean of one half's drain with its switch off (0.87 pF) and on (2.55 pF).
DEVICE_CAP = 1.71e-12
SWITCH_RON_UM = 5.13 * 400
SWITCH_CAP_ON_UM = 0.483e-12 / 400
SWITCH_CAP_OFF_UM = 0.139e-12 / 400
SWITCH_CAP_ACROSS_UM = 1.0e-15 / 400
MIM_RES = 0.055
MIM_AREA = 1.5e-15
MIM_EDGE = 0.04e-15
BIAS_RES = 1e3

NODES = 7
BRANCHES = [(0, -1), (-1, 1), (2, -1), (3, -1), (-1, 4)]


def coupling_matrix(p):
    # derive half-winding couplings from whole-winding figures
    kps = p["kps"] * np.sqrt((1 + p["kpp"]) / 2)
    kst = p["kst"] * np.sqrt((1 + p["ktt"]) / 2)
    kpt = p["kpt"] * np.sqrt((1 + p["kpp"]) * (1 + p["ktt"])) / 2
    k = np.eye(5)
    k[0, 1] = k[1, 0] = p["kpp"]
    k[3, 4] = k[4, 3] = p["ktt"]
    for primary in (0, 1):
        k[primary, 2] = k[2, primary] = kps
        for tertiary in (3, 4):
            k[primary, tertiary] = k[tertiary, primary] = kpt
    for tertiary in (3, 4):
        k[tertiary, 2] = k[2, tertiary] = kst
    return k


def solve(p, source=SOURCE):
    # stamp both states and all frequencies at once (nodes d_p, d_n, out, t_p, t_n, a, b)
    omega = 2 * np.pi * FREQUENCIES
    jw = 1j * omega
    size = NODES + len(BRANCHES)
    matrix = np.zeros((2, len(omega), size, size), complex)

    def admittance(state, n1, n2, y):
        y = y + 0 * omega
        block = matrix[state]
        if n1 >= 0:
            block[..., n1, n1] += y
        if n2 >= 0:
            block[..., n2, n2] += y
        if n1 >= 0 and n2 >= 0:
            block[..., n1, n2] -= y
            block[..., n2, n1] -= y
        matrix[state] = block

    def mim(state, n1, n2, cap):
        admittance(state, n1, n2, 1 / (MIM_RES + 1 / (jw * cap)))

    both = slice(None)
    for drain in (0, 1):
        admittance(both, drain, -1, jw * DEVICE_CAP)
        mim(both, drain, -1, p["cd"])
    mim(both, 2, -1, p["co"])
    admittance(both, 2, -1, 1 / LOAD)
    mim(both, 3, 5, p["ct"])
    mim(both, 6, 4, p["ct"])
    width = p["ws"]
    admittance(1, 5, 6, width / SWITCH_RON_UM)
    admittance(0, 5, 6, jw * SWITCH_CAP_ACROSS_UM * width)
    for node in (5, 6):
        admittance(1, node, -1, jw * SWITCH_CAP_ON_UM * width)
        admittance(0, node, -1, jw * SWITCH_CAP_OFF_UM * width)
        admittance(both, node, -1, 1 / BIAS_RES)

    inductance = np.array([p["lp"], p["lp"], p["ls"], p["lt"], p["lt"]])
    mutual = coupling_matrix(p) * np.sqrt(np.outer(inductance, inductance))
    # each whole winding has Q, so a half carries its share of the winding's own inductance
    whole = inductance * np.array([1 + p["kpp"], 1 + p["kpp"], 1, 1 + p["ktt"], 1 + p["ktt"]])
    impedance = (np.diag(whole / Q)[None] * omega[:, None, None]
                 + jw[:, None, None] * mutual[None])
    for index, (n1, n2) in enumerate(BRANCHES):
        column = NODES + index
        if n1 >= 0:
            matrix[..., n1, column] += 1
            matrix[..., column, n1] += 1
        if n2 >= 0:
            matrix[..., n2, column] -= 1
            matrix[..., column, n2] -= 1
    matrix[..., NODES:, NODES:] -= impedance[None]

    # drive a unit differential current, then scale to the Thevenin source
    drive = np.zeros((2, len(omega), size, 1), complex)
    drive[..., 0, 0] = 1
    drive[..., 1, 0] = -1
    x = np.linalg.solve(matrix, drive)[..., 0]
    zin = x[..., 0] - x[..., 1]
    current = 1 / (zin + source)
    volts = x[..., :NODES] * current[..., None]
    power_in = 0.5 * np.real((volts[..., 0] - volts[..., 1]) * np.conj(current))
    power_out = 0.5 * np.abs(volts[..., 2]) ** 2 / LOAD
    gain_db = 10 * np.log10(power_out * 8 * source)
    return zin, gain_db, power_out / power_in, volts


def figures(p, source=SOURCE):
    zin, gain_db, efficiency, volts = solve(p, source)
    state = (gain_db[1] >= gain_db[0]).astype(int)
    state[CARRIER] = 1
    points = np.arange(len(FREQUENCIES))
    best = gain_db[state, points]
    scale = 2.8 / np.abs(volts[..., 0] - volts[..., 1])
    return dict(
        zin=zin, gain_db=gain_db, efficiency=efficiency, state=state,
        ripple=np.ptp(best[BAND]), best=best,
        efficiency_min=efficiency[state, points].min(),
        switch_open=np.max(scale[0] * np.abs(volts[0, :, 5] - volts[0, :, 6])),
        ct_closed=np.max(scale[1] * np.abs(volts[1, :, 3] - volts[1, :, 5])))


def cost(p):
    f = figures(p)
    points = np.arange(len(FREQUENCIES))
    z = f["zin"][f["state"], points]
    gain = f["gain_db"]
    penalty = np.sum(np.maximum(0, np.abs(z.real - 35) - 3.5) ** 2) * 0.3
    penalty += np.sum(np.maximum(0, np.abs(np.degrees(np.angle(z))) - 15) ** 2) * 0.3
    penalty += max(0, 0.72 - f["efficiency"][1, CARRIER]) * 100
    penalty += np.sum(np.maximum(0, 0.665 - f["efficiency"][f["state"], points])) * 100
    # ask state 1 to lead the low band and state 0 the high band
    penalty += (max(0, 0.25 - (gain[0, 6] - gain[1, 6]))
                + max(0, 0.15 - (gain[1, 0] - gain[0, 0]))) * 2
    penalty += sum(max(0, gain[0, i] - gain[1, i] + 0.05) for i in (0, 1)) * 5
    penalty += sum(max(0, gain[1, i] - gain[0, i] + 0.05) for i in (5, 6)) * 5
    penalty += max(0, gain[1, :5].max() - gain[1, CARRIER] - 0.3) * 5
    penalty += max(0, f["switch_open"] - 2.0) * 10
    return 5 * f["ripple"] + penalty - f["best"][BAND].min()


# bound the search
LOW = dict(lp=0.2e-9, ls=0.5e-9, ratio=0.18, kps=0.68, kst=0.42, kpt=0.20,
           cd=0.05e-12, co=0.05e-12, ct=0.3e-12)
HIGH = dict(lp=1.5e-9, ls=4e-9, ratio=0.33, kps=0.78, kst=0.58, kpt=0.30,
            cd=6e-12, co=4e-12, ct=8e-12)
LOGARITHMIC = {"lp", "ls", "cd", "co", "ct"}
KEYS = list(LOW)


def point(u):
    p = dict(kpp=0.8, ktt=0.1, ws=400)
    for key, x in zip(KEYS, u):
        if key in LOGARITHMIC:
            p[key] = LOW[key] * (HIGH[key] / LOW[key]) ** x
        else:
            p[key] = LOW[key] + (HIGH[key] - LOW[key]) * x
    # convert the whole tertiary ratio to a half inductance
    p["lt"] = p["ratio"] * p["ls"] / (2 * (1 + p["ktt"]))
    return p


def search(seed=1, samples=4000, starts=10, steps=1500):
    rng = np.random.default_rng(seed)
    candidates = rng.random((samples, len(KEYS)))

    # start from the 40-nm couplings and Lt/Ls, other values mid-range
    start = dict(lp=0.5, ls=0.5, ratio=0.25, kps=0.74, kst=0.51, kpt=0.29, cd=0.5, co=0.5, ct=0.5)
    for column, key in enumerate(KEYS):
        if key not in LOGARITHMIC:
            start[key] = (start[key] - LOW[key]) / (HIGH[key] - LOW[key])
        candidates[0, column] = start[key]

    costs = np.array([cost(point(u)) for u in candidates])
    print(f"start point cost {costs[0]:.3f}", flush=True)
    print(f"sampled {samples} points, best cost {costs.min():.3f}", flush=True)
    best = None
    for rank, index in enumerate(np.argsort(costs)[:starts]):
        u, c, step = candidates[index].copy(), costs[index], 0.08
        for iteration in range(steps):
            trial = np.clip(u + rng.normal(0, step, len(u)), 0, 1)
            trial_cost = cost(point(trial))
            if trial_cost < c:
                u, c = trial, trial_cost
            if iteration % 300 == 299:
                step *= 0.5
        print(f"refined start {rank + 1}: cost {c:.3f}", flush=True)
        if best is None or c < best[0]:
            best = (c, u)
    return point(best[1])


def mim_cap(side_m):
    side = side_m * 1e6
    return MIM_AREA * side * side + MIM_EDGE * 4 * side


def committed():
    # read the values written in the network and the bench
    network = NETWORK.read_text()
    bench = BENCH.read_text()
    units = {"n": 1e-9, "p": 1e-12, "u": 1e-6, "": 1.0}

    def param(name):
        m = re.search(rf"^\.param {name} = ([0-9.]+)([npu]?)\s*$", network, re.M)
        return float(m.group(1)) * units[m.group(2)]

    def whole(name):
        return float(re.search(rf"^\.param {name} = \{{([0-9.]+)\*", network, re.M).group(1))

    def side(text, instance):
        return float(re.search(rf"^{instance} .* cap_cmim w=([0-9.e-]+)", text, re.M).group(1))

    width = re.search(r"^Xsw .* sg13_hv_nmos w=([0-9.]+)u", bench, re.M).group(1)
    return dict(lp=param("lp"), ls=param("ls"), lt=param("lt"),
                kpp=param("kpp"), ktt=param("ktt"),
                kps=whole("kps"), kst=whole("kst"), kpt=whole("kpt"),
                cd=mim_cap(side(network, "Xcdp")), co=mim_cap(side(network, "Xco")),
                ct=mim_cap(side(bench, "Xcta")), ws=float(width))


def report(title, p):
    f = figures(p)
    print(f"\n{title}")
    print(f"  Lp half {p['lp'] * 1e9:.3f} nH, Ls {p['ls'] * 1e9:.3f} nH, Lt half {p['lt'] * 1e9:.3f} nH, "
          f"whole Lt/Ls {2 * p['lt'] * (1 + p['ktt']) / p['ls']:.3f}")
    print(f"  whole kps {p['kps']:.3f}, kst {p['kst']:.3f}, kpt {p['kpt']:.3f}, kpp {p['kpp']}, ktt {p['ktt']}")
    print(f"  Cd {p['cd'] * 1e12:.3f} pF, Co {p['co'] * 1e12:.3f} pF, Ct half {p['ct'] * 1e12:.3f} pF, "
          f"switch {p['ws']:.0f} um")
    print("  MHz   state   Rdiff  phase  pout_db  eff_pct  (both states: s0 | s1)")
    for i, frequency in enumerate(FREQUENCIES):
        cells = []
        for s in (0, 1):
            z = f["zin"][s, i]
            cells.append(f"{z.real:5.1f} {np.degrees(np.angle(z)):6.1f} "
                         f"{f['gain_db'][s, i]:7.2f} {100 * f['efficiency'][s, i]:6.1f}")
        print(f"  {frequency / 1e6:.0f}  {f['state'][i]}   " + " | ".join(cells))
    print(f"  ripple {f['ripple']:.3f} dB, lowest efficiency {100 * f['efficiency_min']:.1f}%, "
          f"open switch {f['switch_open']:.2f} V, closed Ct half {f['ct_closed']:.2f} V")
    for factor in (0.86, 1.56):
        print(f"  ripple with {factor} x Ron: {figures(p, SOURCE * factor)['ripple']:.3f} dB")
    eigen = np.linalg.eigvalsh(coupling_matrix(p))
    print(f"  coupling matrix eigenvalues {np.array2string(eigen, precision=3)}")
    return eigen.min() > 0


def main():
    start = time.time()
    print("searching network values", flush=True)
    found = search()
    report("search result", found)
    print("\nreading committed values", flush=True)
    definite = report("committed design", committed())
    print(f"\ndone in {time.time() - start:.0f} s", flush=True)
    return 0 if definite else 1


if __name__ == "__main__":
    sys.exit(main())
