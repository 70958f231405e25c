#!/usr/bin/env python3
# Search of the output network's values by AC nodal analysis

import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
NETWORK = ROOT / "spice" / "output_network.spice"
BENCH = ROOT / "benches" / "network_ac.sp"
TRAP_SYMBOL = ROOT / "cells" / "trap_switch.sym"
TERTIARY_SYMBOL = ROOT / "cells" / "tertiary_switch.sym"

# carriers, 10 MHz apart, and the band points among them
# A parallel pole at 5f or 7f is about 0.2 GHz wide there, so it can sit between two band points.
GRID_MHZ = np.arange(1700, 2701, 10)
GRID = GRID_MHZ * 1e6
BAND_MHZ = (1700, 1900, 2100, 2300, 2500, 2700)
POINTS_MHZ = (1700, 1900, 2100, 2200, 2300, 2500, 2700)
BAND = [int(np.flatnonzero(GRID_MHZ == mhz)[0]) for mhz in BAND_MHZ]
POINTS = [int(np.flatnonzero(GRID_MHZ == mhz)[0]) for mhz in POINTS_MHZ]
CARRIER = int(np.flatnonzero(GRID_MHZ == 2200)[0])
HARMONICS = (1, 3, 5, 7)
CROSSOVERS_MHZ = (2200, 2300, 2400)

Q = 12.0
LOAD = 50.0
SOURCE = np.pi * 1.6
NORTON = 1e6

# take the kit figures from the ngspice AC probes at tt, 2 V, switch width in um
DEVICE_CAP = 1.55e-12
SWITCH_RON_UM = 5.13 * 400
SWITCH_CAP_ON_UM = 0.483e-12 / 400
SWITCH_CAP_OFF_UM = 0.139e-12 / 400
SWITCH_CAP_ACROSS_UM = 1.0e-15 / 400
MIM_RES = 0.055
MIM_AREA = 1.5e-15
MIM_EDGE = 0.04e-15
BIAS_RES = 1e3

# scale the harmonic estimate to the fast corner
# The drains swing about 2.17 V about the centre tap there, and a switching half draws a square wave of
# current, so harmonic n carries 1/n of the fundamental's current.
VDDH_FAST = 2.2
DRAIN_SWING = 2.17
SAMPLES = 96

# The two halves' currents also carry even harmonics, which return in common mode through the
# centre tap. Their fractions of the differential fundamental were read from transients of the
# channel at ff, -40 C (drain voltage over the common-mode impedance) at 1.7, 2.2 and 2.7 GHz, and
# they fall with the carrier as (2.2 GHz / carrier) to these powers.
EVEN = (2, 4)
EVEN_CURRENT = {2: 0.27, 4: 0.09}
EVEN_SLOPE = {2: 1.4, 4: 1.7}

# The same transient carried about twice a square wave's third harmonic, because the drains
# bottom there, so the estimate weighs 3f by 0.6 and the higher harmonics by 1/n.
ODD_CURRENT = {1: 1.0, 3: 0.6, 5: 1 / 5, 7: 1 / 7}

# budgets
RIPPLE_DB = 0.7
HARMONIC_RATIO = 0.3
WEIGHTS_HARMONIC = {1: 1.0, 3: 1.0, 5: 3 / 5, 7: 3 / 7}
EFFICIENCY = 0.70
RDIFF = (38.0, 45.0)
PHASE_DEG = 20.0
SWITCH_OPEN_V = 3.4
LEAD_DB = 0.1

# nodes d_p d_n out t_p t_n, tertiary switch a b, n_p n_n, trap switch a b
NODES = 11
TERTIARY_A, TERTIARY_B, TRAP_A, TRAP_B = 5, 6, 9, 10
BRANCHES = [(0, -1), (-1, 1), (2, -1), (3, -1), (-1, 4), (0, 7), (1, 8)]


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


def solve(p, carriers=GRID, harmonics=HARMONICS, common=False):
    """Node voltages for a unit drain current at each harmonic of each carrier, in both states.
    The drive is differential (+1 into d_p, -1 into d_n), or +1 into each drain with `common`.
    Returns the differential drain impedance and the node voltages, (state, harmonic, carrier)
    and (state, harmonic, carrier, node)."""
    # stamp both states, every harmonic and every carrier at once
    # The winding resistance stays at its value for Q at the carrier, also at a harmonic.
    carrier = 2 * np.pi * np.asarray(carriers, float)
    harmonic = np.array(harmonics, float)
    omega = harmonic[:, None] * carrier[None, :]
    jw = 1j * omega
    size = NODES + len(BRANCHES)
    matrix = np.zeros((2,) + omega.shape + (size, size), complex)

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

    def mim(state, n1, n2, cap):
        admittance(state, n1, n2, 1 / (MIM_RES + 1 / (jw * cap)))

    def switch(a, b, width):
        # closed in state 1 (band_sel 1), open in state 0, biased by rppd from both nodes
        admittance(1, a, b, width / SWITCH_RON_UM)
        admittance(0, a, b, jw * SWITCH_CAP_ACROSS_UM * width)
        for node in (a, b):
            admittance(1, node, -1, jw * SWITCH_CAP_ON_UM * width)
            admittance(0, node, -1, jw * SWITCH_CAP_OFF_UM * width)
            admittance(slice(None), node, -1, 1 / BIAS_RES)

    both = slice(None)
    for drain in (0, 1):
        admittance(both, drain, -1, jw * p.get("cdev", DEVICE_CAP))
        mim(both, drain, -1, p["cd"])
    mim(both, 2, -1, p["co"])
    admittance(both, 2, -1, 1 / LOAD)

    # tertiary switch
    mim(both, 3, TERTIARY_A, p["ct"])
    mim(both, TERTIARY_B, 4, p["ct"])
    switch(TERTIARY_A, TERTIARY_B, p["ws"])

    # trap switch
    mim(both, 7, TRAP_A, p["cn"])
    mim(both, TRAP_B, 8, p["cn"])
    mim(both, TRAP_A, -1, p["cnode"])
    mim(both, TRAP_B, -1, p["cnode"])
    switch(TRAP_A, TRAP_B, p["wn"])

    # windings and trap inductors
    inductance = np.array([p["lp"], p["lp"], p["ls"], p["lt"], p["lt"]])
    mutual = np.zeros((7, 7))
    mutual[:5, :5] = coupling_matrix(p) * np.sqrt(np.outer(inductance, inductance))
    mutual[5, 5] = mutual[6, 6] = p["ln"]
    # each whole winding has Q, so a half carries its share of the winding's own inductance
    whole = np.concatenate([inductance * np.array([1 + p["kpp"], 1 + p["kpp"], 1, 1 + p["ktt"], 1 + p["ktt"]]),
                            [p["ln"], p["ln"]]])
    impedance = (np.diag(whole / Q)[None, None] * carrier[None, :, None, None]
                 + jw[..., None, None] * mutual[None, None])
    for index, (n1, n2) in enumerate(BRANCHES):
        column = NODES + index
        if n1 >= 0:
            matrix[..., n1, column] += 1
            matrix[..., column, n1] += 1
        if n2 >= 0:
            matrix[..., n2, column] -= 1
            matrix[..., column, n2] -= 1
    matrix[..., NODES:, NODES:] -= impedance[None]

    # drive a unit current into the drains
    drive = np.zeros(matrix.shape[:-1] + (1,), complex)
    drive[..., 0, 0] = 1
    drive[..., 1, 0] = 1 if common else -1
    x = np.linalg.solve(matrix, drive)[..., 0]
    return x[..., 0] - x[..., 1], x[..., :NODES]


def band_states(crossover_mhz, mhz=GRID_MHZ):
    # state 1 (band_sel 1) serves every carrier up to the crossover
    return (np.asarray(mhz) <= crossover_mhz).astype(int)


def waveform_peaks(zin, nodes, common=None, vddh=VDDH_FAST, swing=DRAIN_SWING, carriers=GRID):
    """Peak drain voltage and the peaks of both switches, each in both states, from a
    square-wave drain current scaled so that each drain swings `swing` at the fundamental.
    zin and nodes hold (state, harmonic, carrier) and (state, harmonic, carrier, node). The
    common-mode node voltages at the even harmonics, (state, harmonic, carrier, node) for
    EVEN, add at their worst phase when given."""
    current = 2 * swing / np.abs(zin[:, 0])
    phase = 2 * np.pi * np.arange(SAMPLES) / SAMPLES
    rotation = np.exp(1j * np.multiply.outer(np.array(HARMONICS), phase))

    def wave(phasor):
        # sum the harmonics of a node phasor (state, harmonic, carrier) over one cycle
        weighted = phasor * (current[:, None, :] * np.array([ODD_CURRENT[n] for n in HARMONICS])[None, :, None])
        return np.real(np.einsum("shc,ht->sct", -1j * weighted, rotation))

    def even(node):
        # add the even harmonics at their worst phase
        if common is None:
            return 0.0
        scale = 2.2e9 / np.asarray(carriers, float)
        fractions = np.array([EVEN_CURRENT[n] * scale ** EVEN_SLOPE[n] for n in EVEN])[None]
        return np.sum(np.abs(common[..., node]) * fractions, axis=1) * current

    drain = vddh + wave(nodes[..., 0])
    peaks = {"drain": drain.max(axis=-1) + even(0)}
    for name, a, b in (("tertiary", TERTIARY_A, TERTIARY_B), ("trap", TRAP_A, TRAP_B)):
        va = wave(nodes[..., a])
        vb = wave(nodes[..., b])
        across = np.abs(va - vb).max(axis=-1)
        # an open switch has its gate at vss and its nodes at vddh, a closed one the reverse
        to_gate = np.maximum(np.abs(vddh + va).max(axis=-1), np.abs(vddh + vb).max(axis=-1))
        closed = np.maximum(np.abs(vddh - va).max(axis=-1), np.abs(vddh - vb).max(axis=-1))
        to_gate[1] = closed[1]
        peaks[name] = np.maximum(across, to_gate + even(a))
    return peaks


def analyse(p):
    # solve once for every band table
    zin, nodes = solve(p)
    _, common = solve(p, harmonics=EVEN, common=True)
    return dict(zin=zin, nodes=nodes, common=common, peaks=waveform_peaks(zin, nodes, common))


def figures(p, crossover_mhz=None, source=SOURCE, solution=None):
    if solution is None:
        solution = analyse(p)
    zin, nodes, peaks = solution["zin"], solution["nodes"], solution["peaks"]
    z1 = zin[:, 0]
    transfer = nodes[:, 0]
    carriers = np.arange(len(GRID))

    # scale the unit-current solution to a Thevenin source of this resistance
    current = 1 / (z1 + source)
    power_in = 0.5 * np.real(z1) * np.abs(current) ** 2
    power_out = 0.5 * np.abs(transfer[..., 2] * current) ** 2 / LOAD
    gain_db = 10 * np.log10(power_out * 8 * source)
    efficiency = power_out / power_in

    # deliver from a current drive, in dB against a lossless 35-ohm load
    current_db = 10 * np.log10(np.abs(transfer[..., 2]) ** 2 / LOAD / 35)

    # weigh each harmonic's drain impedance against the fundamental's
    ratios = {n: WEIGHTS_HARMONIC[n] * np.abs(zin[:, h]) / np.abs(z1)
              for h, n in enumerate(HARMONICS) if n > 1}

    if crossover_mhz is None:
        crossover_mhz = p.get("crossover", 2300)
    state = band_states(crossover_mhz)
    other = 1 - state
    serving = np.zeros((2, len(GRID)), bool)
    serving[state, carriers] = True

    def picked(values, which=state):
        return values[which, carriers]

    gain = picked(gain_db)
    current_gain = picked(current_db)
    lead = gain_db[1] - gain_db[0]
    lead_current = current_db[1] - current_db[0]
    return dict(
        zin=z1, z=zin, ratios=ratios, gain_db=gain_db, current_db=current_db, efficiency=efficiency,
        state=state, serving=serving, crossover=crossover_mhz,
        ripple=np.ptp(gain[BAND]), ripple_current=np.ptp(current_gain[BAND]),
        best=gain, best_current=current_gain,
        efficiency_min=picked(efficiency)[POINTS].min(),
        ratio_worst={n: worst(r, serving) for n, r in ratios.items()},
        ratio_other={n: worst(r, ~serving) for n, r in ratios.items()},
        third_other_band=ratios[3][other, carriers][BAND].max(),
        lead_1700=min(lead[BAND[0]], lead_current[BAND[0]]),
        lead_2700=-max(lead[BAND[-1]], lead_current[BAND[-1]]),
        peaks=peaks,
        drain_peak=worst(peaks["drain"], serving),
        trap_open=worst(peaks["trap"], serving & (np.arange(2) == 0)[:, None]),
        tertiary_open=worst(peaks["tertiary"], serving & (np.arange(2) == 0)[:, None]),
        trap_open_any=worst(peaks["trap"], np.array([[True], [False]]) & np.ones((2, len(GRID)), bool)),
        tertiary_open_any=worst(peaks["tertiary"], np.array([[True], [False]]) & np.ones((2, len(GRID)), bool)))


def worst(values, mask):
    """Largest of values (state, carrier) where mask holds, as (value, state, carrier in MHz).
    A mask that selects nothing gives (0, -1, 0)."""
    mask = np.broadcast_to(mask, values.shape)
    if not mask.any():
        return 0.0, -1, 0
    masked = np.where(mask, values, -np.inf)
    state, index = np.unravel_index(np.argmax(masked), values.shape)
    return float(values[state, index]), int(state), int(GRID_MHZ[index])


def worst_by_state(values, mask):
    """Largest value of each state over the carriers that mask selects, with its carrier."""
    result = []
    for state in (0, 1):
        row = np.zeros_like(mask, bool)
        row[state] = mask[state]
        result.append(worst(values, row))
    return result


# Budget misses cost far more than the soft terms, so the search meets every budget first and
# then lowers the estimated drain peak, the open switches and the wrong state's third harmonic.
WEIGHTS = dict(budget=300, drain=5, switch=5, other=1, efficiency=10, ripple=1)


def misses(f, p):
    """Each budget's miss as a fraction of its limit, zero where it is met."""
    carrier = f["zin"][1, CARRIER]
    low, high = RDIFF
    result = {}
    for n in f["ratios"]:
        excess = np.maximum(0, f["ratios"][n] / (0.97 * HARMONIC_RATIO) - 1)[f["serving"]]
        result[f"ratio{n}"] = excess.max() + 0.1 * excess.sum()
    result["rdiff"] = max(0, (low + 1) / carrier.real - 1) + max(0, carrier.real / (high - 1) - 1)
    result["phase"] = max(0, abs(np.degrees(np.angle(carrier))) / (PHASE_DEG - 3) - 1)
    result["efficiency"] = max(0, (EFFICIENCY + 0.005) / f["efficiency_min"] - 1)
    result["ripple"] = max(0, f["ripple"] / (0.9 * RIPPLE_DB) - 1)
    result["ripple_current"] = max(0, f["ripple_current"] / (0.9 * RIPPLE_DB) - 1)
    result["lead"] = max(0, LEAD_DB - f["lead_1700"]) + max(0, LEAD_DB - f["lead_2700"])
    result["switch"] = (max(0, f["trap_open"][0] / (SWITCH_OPEN_V - 0.05) - 1)
                        + max(0, f["tertiary_open"][0] / (SWITCH_OPEN_V - 0.05) - 1))
    result["coupling"] = max(0, 0.03 - np.linalg.eigvalsh(coupling_matrix(p)).min())
    return result


def cost_of(f, p):
    penalty = WEIGHTS["budget"] * sum(misses(f, p).values())

    # lower the soft figures
    penalty += WEIGHTS["drain"] * f["drain_peak"][0]
    penalty += WEIGHTS["switch"] * max(f["trap_open"][0], f["tertiary_open"][0])
    penalty += WEIGHTS["other"] * f["third_other_band"]
    penalty -= WEIGHTS["efficiency"] * f["efficiency"][1, CARRIER]
    penalty += WEIGHTS["ripple"] * (f["ripple"] + f["ripple_current"])
    return penalty


def cost(p, crossovers=CROSSOVERS_MHZ):
    # take the best band table for these values
    solution = analyse(p)
    values = [cost_of(figures(p, crossover, solution=solution), p) for crossover in crossovers]
    best = int(np.argmin(values))
    p["crossover"] = crossovers[best]
    return values[best]


# bound the search
# Both switch widths are drawn, so the search holds them and moves the capacitors only.
LOW = dict(lp=0.3e-9, ls=1.5e-9, ratio=0.3, kps=0.6, kst=0.2, kpt=0.03,
           cd=0.2e-12, co=0.1e-12, ct=0.3e-12, ln=0.05e-9, cn=0.4e-12, cnode=0.3e-12)
HIGH = dict(lp=1.2e-9, ls=6e-9, ratio=2.0, kps=0.80, kst=0.6, kpt=0.2,
            cd=6e-12, co=2e-12, ct=5e-12, ln=1.5e-9, cn=4e-12, cnode=4e-12)
LOGARITHMIC = {"lp", "ls", "cd", "co", "ct", "ln", "cn", "cnode"}
KEYS = list(LOW)
FIXED = dict(kpp=0.8, ktt=0.1, ws=800, wn=440, cdev=DEVICE_CAP)


def point(u, fixed=FIXED):
    p = dict(fixed)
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


def search(start, seed=1, samples=3000, starts=4, fixed=FIXED):
    rng = np.random.default_rng(seed)
    candidates = rng.random((samples, len(KEYS)))
    candidates[0] = unit(start)

    def function(u):
        return cost(point(u, fixed))

    costs = np.array([function(u) for u in candidates])
    print(f"start point cost {costs[0]:.3f}", flush=True)
    print(f"sampled {samples} points, best cost {costs.min():.3f}", flush=True)
    best = None
    for rank, index in enumerate(np.argsort(costs)[:starts]):
        # refine twice, the second time from a fresh small simplex
        u, c = nelder_mead(function, candidates[index], 0.1, 1500)
        u, c = nelder_mead(function, u, 0.03, 1000)
        print(f"refined start {rank + 1}: cost {c:.3f}", flush=True)
        if best is None or c < best[0]:
            best = (c, u)
    found = point(best[1], fixed)
    cost(found)
    return found


def mim_cap(side_m):
    side = side_m * 1e6
    return MIM_AREA * side * side + MIM_EDGE * 4 * side


def mim_side(cap):
    # invert the area and edge terms for a square cap_cmim, in metres
    edge = 4 * MIM_EDGE
    side = (-edge + np.sqrt(edge ** 2 + 4 * MIM_AREA * cap)) / (2 * MIM_AREA)
    return side * 1e-6


UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    """A SPICE number with an optional scale letter (2.41n, 1.17p, 220u, 0.8)."""
    m = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.strip(), re.I)
    if not m:
        raise ValueError(f"not a number: {text!r}")
    return float(m.group(1)) * UNITS[m.group(2).lower()]


def committed():
    # read the values written in the network, the bench and the switch symbols
    network = NETWORK.read_text()
    bench = BENCH.read_text()

    def param(text, name):
        m = re.search(rf"^\.param {name} = (\S+)\s*$", text, re.M)
        if not m:
            raise ValueError(f"no .param {name}")
        return number(m.group(1))

    def whole(name):
        m = re.search(rf"^\.param {name} = \{{([0-9.]+)\*", network, re.M)
        if not m:
            raise ValueError(f"no whole-winding figure for {name}")
        return float(m.group(1))

    def side(text, instance):
        m = re.search(rf"^{instance} .* cap_cmim w=([0-9.e-]+)", text, re.M)
        if not m:
            raise ValueError(f"no cap_cmim {instance}")
        return float(m.group(1))

    return dict(lp=param(network, "lp"), ls=param(network, "ls"), lt=param(network, "lt"),
                ln=param(network, "ltrap"), kpp=param(network, "kpp"), ktt=param(network, "ktt"),
                kps=whole("kps"), kst=whole("kst"), kpt=whole("kpt"),
                cd=mim_cap(side(network, "Xcdp")), co=mim_cap(side(network, "Xco")),
                ct=param(bench, "ct"), ws=param(bench, "wt") * 1e6,
                cn=param(bench, "cn"), cnode=param(bench, "cnode"), wn=param(bench, "wn") * 1e6,
                cdev=param(bench, "cdev"), crossover=param(bench, "crossover") / 1e6)


def report(title, p):
    f = figures(p)
    norton = figures(p, source=NORTON)
    print(f"\n{title}")
    print(f"  Lp whole {2 * p['lp'] * (1 + p['kpp']) * 1e9:.3f} nH (half {p['lp'] * 1e9:.3f} nH), "
          f"Ls {p['ls'] * 1e9:.3f} nH, Lt half {p['lt'] * 1e9:.3f} nH, "
          f"whole Lt/Ls {2 * p['lt'] * (1 + p['ktt']) / p['ls']:.3f}")
    print(f"  whole kps {p['kps']:.3f}, kst {p['kst']:.3f}, kpt {p['kpt']:.3f}, kpp {p['kpp']}, ktt {p['ktt']}")
    print(f"  Cd {p['cd'] * 1e12:.3f} pF (side {mim_side(p['cd']) * 1e6:.1f} um), "
          f"Co {p['co'] * 1e12:.3f} pF (side {mim_side(p['co']) * 1e6:.1f} um), "
          f"Ct half {p['ct'] * 1e12:.3f} pF, tertiary switch {p['ws']:.0f} um")
    print(f"  Ln half {p['ln'] * 1e9:.3f} nH, Cn half {p['cn'] * 1e12:.3f} pF, node {p['cnode'] * 1e12:.3f} pF, "
          f"trap switch {p['wn']:.0f} um, state 1 serves up to {f['crossover']:.0f} MHz")
    print("  MHz  serve  Rdiff  phase  r3    r5    r7    thev_db  cur_db  eff_pct   (s0 | s1)")
    for i in POINTS:
        cells = []
        for s in (0, 1):
            z = f["zin"][s, i]
            cells.append(f"{z.real:5.1f} {np.degrees(np.angle(z)):6.1f} {f['ratios'][3][s, i]:5.2f} "
                         f"{f['ratios'][5][s, i]:5.2f} {f['ratios'][7][s, i]:5.2f} {f['gain_db'][s, i]:7.2f} "
                         f"{f['current_db'][s, i]:6.2f} {100 * f['efficiency'][s, i]:5.1f}")
        print(f"  {GRID_MHZ[i]}  {f['state'][i]}  " + " | ".join(cells))
    print(f"  ripple {f['ripple']:.3f} dB pi x Ron drive, {f['ripple_current']:.3f} dB current drive "
          f"({norton['ripple']:.3f} dB current drive, Thevenin form)")
    print(f"  lead of state 1 at 1700 MHz {f['lead_1700']:.2f} dB, of state 0 at 2700 MHz {f['lead_2700']:.2f} dB "
          f"(the smaller of both drive models)")
    for n in (3, 5, 7):
        serving = worst_by_state(f["ratios"][n], f["serving"])
        other = worst_by_state(f["ratios"][n], ~f["serving"])
        print(f"  worst {n}f ratio, serving state: " +
              ", ".join(f"s{s} {value:.3f} at {mhz} MHz" if where >= 0 else f"s{s} none"
                        for s, (value, where, mhz) in enumerate(serving)) +
              "; other state: " +
              ", ".join(f"s{s} {value:.3f} at {mhz} MHz" if where >= 0 else f"s{s} none"
                        for s, (value, where, mhz) in enumerate(other)))
    print(f"  3f ratio of the state that does not serve the band points: {f['third_other_band']:.3f} at most")
    print(f"  lowest efficiency {100 * f['efficiency_min']:.1f}% at the band points and 2.2 GHz, "
          f"{100 * f['efficiency'][1, CARRIER]:.1f}% at 2.2 GHz")
    print(f"  estimate at {VDDH_FAST} V and {DRAIN_SWING} V a drain: drain peak {f['drain_peak'][0]:.2f} V "
          f"(state {f['drain_peak'][1]}, {f['drain_peak'][2]} MHz), open trap switch "
          f"{f['trap_open'][0]:.2f} V ({f['trap_open'][2]} MHz), open tertiary switch {f['tertiary_open'][0]:.2f} V "
          f"({f['tertiary_open'][2]} MHz); open anywhere {f['trap_open_any'][0]:.2f} and "
          f"{f['tertiary_open_any'][0]:.2f} V")
    for factor in (0.86, 1.56):
        print(f"  ripple with {factor} x Ron: {figures(p, source=SOURCE * factor)['ripple']:.3f} dB")
    eigen = np.linalg.eigvalsh(coupling_matrix(p))
    print(f"  coupling matrix eigenvalues {np.array2string(eigen, precision=3)}")
    return eigen.min() > 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="report the committed values only")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--samples", type=int, default=3000)
    args = parser.parse_args(argv)

    start = time.time()
    print("reading committed values", flush=True)
    values = committed()
    definite = report("committed design", values)
    if not args.check:
        print("\nsearching network values", flush=True)
        found = search(values, seed=args.seed, samples=args.samples)
        report("search result", found)
    print(f"\ndone in {time.time() - start:.0f} s", flush=True)
    return 0 if definite else 1


if __name__ == "__main__":
    sys.exit(main())
