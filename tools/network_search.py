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
LOW_BAND = [0, 1, 2]
HIGH_BAND = [4, 5, 6]
Q = 12.0
LOAD = 50.0
SOURCE = np.pi * 1.6
NORTON = 1e6

# take the kit figures from the ngspice AC probes at tt, 2 V, switch width in um
# Device capacitance is the mean of one half's drain at 2 V with its switch off (2.07 pF) and on
# (2.55 pF), for 255 fingers of 19.6 um cascode in 4-finger units.
DEVICE_CAP = 2.31e-12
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


def solve(p, harmonic=1):
    # stamp both states and all frequencies at once (nodes d_p, d_n, out, t_p, t_n, a, b)
    # The winding resistance stays at its value for Q at the fundamental, also at a harmonic.
    carrier = 2 * np.pi * FREQUENCIES
    omega = harmonic * carrier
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
        admittance(both, drain, -1, jw * p.get("cdev", DEVICE_CAP))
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
    impedance = (np.diag(whole / Q)[None] * carrier[:, None, None]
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

    # drive a unit differential current into the drains
    drive = np.zeros((2, len(omega), size, 1), complex)
    drive[..., 0, 0] = 1
    drive[..., 1, 0] = -1
    x = np.linalg.solve(matrix, drive)[..., 0]
    return x[..., 0] - x[..., 1], x[..., :NODES]


def figures(p, source=SOURCE):
    zin, transfer = solve(p)
    z3, _ = solve(p, 3)
    points = np.arange(len(FREQUENCIES))

    # scale the unit-current solution to a Thevenin source of this resistance
    current = 1 / (zin + source)
    volts = transfer * current[..., None]
    power_in = 0.5 * np.real(zin) * np.abs(current) ** 2
    power_out = 0.5 * np.abs(volts[..., 2]) ** 2 / LOAD
    gain_db = 10 * np.log10(power_out * 8 * source)
    efficiency = power_out / power_in

    # deliver from a current drive, in dB against a lossless 35-ohm load
    current_db = 10 * np.log10(np.abs(transfer[..., 2]) ** 2 / LOAD / 35)

    def best(gain):
        state = (gain[1] >= gain[0]).astype(int)
        return state, gain[state, points]

    state, best_gain = best(gain_db)
    state[CARRIER] = 1
    current_state, best_current = best(current_db)
    ratio = np.abs(z3) / np.abs(zin)
    scale = 2.8 / np.abs(transfer[..., 0] - transfer[..., 1])
    return dict(
        zin=zin, z3=z3, ratio=ratio, gain_db=gain_db, current_db=current_db,
        efficiency=efficiency, state=state, current_state=current_state,
        ripple=np.ptp(best_gain[BAND]), ripple_current=np.ptp(best_current[BAND]),
        best=best_gain, best_current=best_current,
        efficiency_min=efficiency[state, points].min(),
        ratio_max=ratio[:, BAND + [CARRIER]].max(),
        switch_open=np.max(scale[0] * np.abs(transfer[0, :, 5] - transfer[0, :, 6])),
        ct_closed=np.max(scale[1] * np.abs(transfer[1, :, 3] - transfer[1, :, 5])))


def lead_penalty(gain, margin):
    # ask state 1 to lead below 2.2 GHz and state 0 above it
    lead = gain[1] - gain[0]
    return (np.sum(np.maximum(0, margin - lead[LOW_BAND]))
            + np.sum(np.maximum(0, margin + lead[HIGH_BAND])))


WEIGHTS = dict(ratio=1000, ratio_band=100, rdiff=300, phase=30, efficiency=200,
               band_efficiency=20, ripple=2, ripple_current=1, lead=3, rdiff_band=0.05)
TARGETS = dict(ratio=0.28, ratio_band=0.30, rdiff=(38.5, 41.5), phase=15, efficiency=0.80,
               band_efficiency=0.66, lead=0.1)


def cost(p):
    f = figures(p)
    points = np.arange(len(FREQUENCIES))
    z = f["zin"][f["state"], points]
    carrier = f["zin"][1, CARRIER]

    # hold the third harmonic, at the carrier first
    penalty = np.sum(np.maximum(0, f["ratio"][:, CARRIER] - TARGETS["ratio"])) * WEIGHTS["ratio"]
    penalty += np.sum(np.maximum(0, f["ratio"][:, BAND] - TARGETS["ratio_band"])) * WEIGHTS["ratio_band"]

    # place the carrier load, closed state
    low, high = TARGETS["rdiff"]
    penalty += (max(0, low - carrier.real) + max(0, carrier.real - high)) * WEIGHTS["rdiff"] / 10
    penalty += max(0, abs(np.degrees(np.angle(carrier))) - TARGETS["phase"]) * WEIGHTS["phase"] / 10

    # reward passive efficiency at the carrier
    penalty += (TARGETS["efficiency"] - f["efficiency"][1, CARRIER]) * WEIGHTS["efficiency"]
    penalty += (np.sum(np.maximum(0, TARGETS["band_efficiency"] - f["efficiency"][f["state"], points]))
                * WEIGHTS["band_efficiency"])

    # ask for a band load near the carrier's
    penalty += np.sum(np.maximum(0, np.abs(z.real - 38) - 6) ** 2) * WEIGHTS["rdiff_band"]
    penalty += np.sum(np.maximum(0, np.abs(np.degrees(np.angle(z))) - 25) ** 2) * WEIGHTS["rdiff_band"]

    # flatten the band and move it with the tertiary
    penalty += WEIGHTS["ripple"] * f["ripple"] + WEIGHTS["ripple_current"] * f["ripple_current"]
    penalty += (lead_penalty(f["gain_db"], TARGETS["lead"])
                + lead_penalty(f["current_db"], TARGETS["lead"])) * WEIGHTS["lead"]

    # keep the switch and the coupling matrix legal
    penalty += max(0, f["switch_open"] - 2.2) * 100
    penalty += max(0, 0.03 - np.linalg.eigvalsh(coupling_matrix(p)).min()) * 1000
    return penalty


# bound the search
LOW = dict(lp=0.08e-9, ls=0.5e-9, ratio=0.1, kps=0.5, kst=0.4, kpt=0.1,
           cd=0.5e-12, co=0.05e-12, ct=0.2e-12, ws=100)
HIGH = dict(lp=1.2e-9, ls=5e-9, ratio=1.0, kps=0.77, kst=0.76, kpt=0.45,
            cd=20e-12, co=6e-12, ct=10e-12, ws=800)
LOGARITHMIC = {"lp", "ls", "cd", "co", "ct", "ws"}
KEYS = list(LOW)


def point(u):
    p = dict(kpp=0.8, ktt=0.1)
    for key, x in zip(KEYS, u):
        if key in LOGARITHMIC:
            p[key] = LOW[key] * (HIGH[key] / LOW[key]) ** x
        else:
            p[key] = LOW[key] + (HIGH[key] - LOW[key]) * x
    # convert the whole tertiary ratio to a half inductance
    p["lt"] = p["ratio"] * p["ls"] / (2 * (1 + p["ktt"]))
    return p


def unit(p):
    u = []
    for key in KEYS:
        value = p[key] if key != "ratio" else 2 * p["lt"] * (1 + p["ktt"]) / p["ls"]
        if key in LOGARITHMIC:
            u.append(np.log(value / LOW[key]) / np.log(HIGH[key] / LOW[key]))
        else:
            u.append((value - LOW[key]) / (HIGH[key] - LOW[key]))
    return np.clip(u, 0, 1)


def nelder_mead(function, x0, step, iterations):
    # minimise within the unit cube
    def clip(x):
        return np.clip(x, 0, 1)

    simplex = [clip(np.array(x0, float))]
    for i in range(len(x0)):
        x = simplex[0].copy()
        x[i] = x[i] + step if x[i] + step <= 1 else x[i] - step
        simplex.append(x)
    values = [function(x) for x in simplex]
    for _ in range(iterations):
        order = np.argsort(values)
        simplex = [simplex[i] for i in order]
        values = [values[i] for i in order]
        centroid = np.mean(simplex[:-1], axis=0)
        reflected = clip(2 * centroid - simplex[-1])
        reflected_value = function(reflected)
        if reflected_value < values[0]:
            expanded = clip(3 * centroid - 2 * simplex[-1])
            expanded_value = function(expanded)
            if expanded_value < reflected_value:
                simplex[-1], values[-1] = expanded, expanded_value
            else:
                simplex[-1], values[-1] = reflected, reflected_value
        elif reflected_value < values[-2]:
            simplex[-1], values[-1] = reflected, reflected_value
        else:
            contracted = clip((centroid + simplex[-1]) / 2)
            contracted_value = function(contracted)
            if contracted_value < values[-1]:
                simplex[-1], values[-1] = contracted, contracted_value
            else:
                for i in range(1, len(simplex)):
                    simplex[i] = clip((simplex[0] + simplex[i]) / 2)
                    values[i] = function(simplex[i])
    best = int(np.argmin(values))
    return simplex[best], values[best]


def search(start, seed=1, samples=8000, starts=8):
    rng = np.random.default_rng(seed)
    candidates = rng.random((samples, len(KEYS)))
    candidates[0] = unit(start)

    def function(u):
        return cost(point(u))

    costs = np.array([function(u) for u in candidates])
    print(f"start point cost {costs[0]:.3f}", flush=True)
    print(f"sampled {samples} points, best cost {costs.min():.3f}", flush=True)
    best = None
    for rank, index in enumerate(np.argsort(costs)[:starts]):
        # refine twice, the second time from a fresh small simplex
        u, c = nelder_mead(function, candidates[index], 0.1, 2500)
        u, c = nelder_mead(function, u, 0.03, 1500)
        print(f"refined start {rank + 1}: cost {c:.3f}", flush=True)
        if best is None or c < best[0]:
            best = (c, u)
    return point(best[1])


def mim_cap(side_m):
    side = side_m * 1e6
    return MIM_AREA * side * side + MIM_EDGE * 4 * side


def mim_side(cap):
    # invert the area and edge terms for a square cap_cmim, in metres
    edge = 4 * MIM_EDGE
    side = (-edge + np.sqrt(edge ** 2 + 4 * MIM_AREA * cap)) / (2 * MIM_AREA)
    return side * 1e-6


def committed():
    # read the values written in the network and the bench
    network = NETWORK.read_text()
    bench = BENCH.read_text()
    units = {"n": 1e-9, "p": 1e-12, "u": 1e-6, "": 1.0}

    def param(text, name):
        m = re.search(rf"^\.param {name} = ([0-9.]+)([npu]?)\s*$", text, re.M)
        return float(m.group(1)) * units[m.group(2)]

    def whole(name):
        return float(re.search(rf"^\.param {name} = \{{([0-9.]+)\*", network, re.M).group(1))

    def side(text, instance):
        return float(re.search(rf"^{instance} .* cap_cmim w=([0-9.e-]+)", text, re.M).group(1))

    width = re.search(r"^Xsw .* sg13_hv_nmos w=([0-9.]+)u", bench, re.M).group(1)
    return dict(lp=param(network, "lp"), ls=param(network, "ls"), lt=param(network, "lt"),
                kpp=param(network, "kpp"), ktt=param(network, "ktt"),
                kps=whole("kps"), kst=whole("kst"), kpt=whole("kpt"),
                cd=mim_cap(side(network, "Xcdp")), co=mim_cap(side(network, "Xco")),
                ct=mim_cap(side(bench, "Xcta")), ws=float(width), cdev=param(bench, "cdev"))


def report(title, p):
    f = figures(p)
    norton = figures(p, NORTON)
    print(f"\n{title}")
    print(f"  Lp half {p['lp'] * 1e9:.3f} nH, Ls {p['ls'] * 1e9:.3f} nH, Lt half {p['lt'] * 1e9:.3f} nH, "
          f"whole Lt/Ls {2 * p['lt'] * (1 + p['ktt']) / p['ls']:.3f}")
    print(f"  whole kps {p['kps']:.3f}, kst {p['kst']:.3f}, kpt {p['kpt']:.3f}, kpp {p['kpp']}, ktt {p['ktt']}")
    print(f"  Cd {p['cd'] * 1e12:.3f} pF (side {mim_side(p['cd']) * 1e6:.1f} um), "
          f"Co {p['co'] * 1e12:.3f} pF (side {mim_side(p['co']) * 1e6:.1f} um), "
          f"Ct half {p['ct'] * 1e12:.3f} pF (side {mim_side(p['ct']) * 1e6:.1f} um), switch {p['ws']:.0f} um")
    print("  MHz  best  Rdiff  phase  |Z3|  ratio  thev_db  cur_db  eff_pct   (s0 | s1)")
    for i, frequency in enumerate(FREQUENCIES):
        cells = []
        for s in (0, 1):
            z = f["zin"][s, i]
            cells.append(f"{z.real:5.1f} {np.degrees(np.angle(z)):6.1f} {abs(f['z3'][s, i]):5.1f} "
                         f"{f['ratio'][s, i]:5.2f} {f['gain_db'][s, i]:7.2f} "
                         f"{f['current_db'][s, i]:6.2f} {100 * f['efficiency'][s, i]:5.1f}")
        print(f"  {frequency / 1e6:.0f}  {f['state'][i]}  " + " | ".join(cells))
    print(f"  ripple {f['ripple']:.3f} dB Thevenin, {f['ripple_current']:.3f} dB current drive, "
          f"worst 3f ratio {f['ratio_max']:.3f}")
    print(f"  lowest efficiency {100 * f['efficiency_min']:.1f}%, open switch {f['switch_open']:.2f} V, "
          f"closed Ct half {f['ct_closed']:.2f} V")
    for factor in (0.86, 1.56):
        print(f"  ripple with {factor} x Ron: {figures(p, SOURCE * factor)['ripple']:.3f} dB")
    print(f"  ripple with a current drive, Thevenin form: {norton['ripple']:.3f} dB")
    eigen = np.linalg.eigvalsh(coupling_matrix(p))
    print(f"  coupling matrix eigenvalues {np.array2string(eigen, precision=3)}")
    return eigen.min() > 0


def main():
    start = time.time()
    print("reading committed values", flush=True)
    values = committed()
    definite = report("committed design", values)
    if "--check" not in sys.argv:
        print("\nsearching network values", flush=True)
        found = search(values)
        report("search result", found)
    print(f"\ndone in {time.time() - start:.0f} s", flush=True)
    return 0 if definite else 1


if __name__ == "__main__":
    sys.exit(main())
