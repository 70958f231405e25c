# Network search figure tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import network_search as search  # noqa: E402


def plain_network():
    # a primary with its drain capacitance only: no coupling to the other windings, trap open
    return dict(kpp=0.8, ktt=0.1, lp=0.6e-9, ls=3e-9, lt=1e-9, kps=0.0, kst=0.0, kpt=0.0,
                cd=1.5e-12, co=0.6e-12, ct=1e-12, ws=800, ln=0.5e-9, cn=1e-21, cnode=1e-12,
                wn=220, cdev=1.55e-12, crossover=2300)


def test_drain_impedance_of_a_plain_primary():
    print("solving a primary tank and comparing it with its closed form")
    p = plain_network()
    zin, _ = search.solve(p)
    omega = 2 * np.pi * search.GRID
    half = p["lp"] * (1 + p["kpp"])
    for row, harmonic in enumerate(search.HARMONICS):
        w = harmonic * omega
        admittance = (1j * w * p["cdev"] + 1 / (search.MIM_RES + 1 / (1j * w * p["cd"]))
                      + 1 / (omega * half / search.Q + 1j * w * half))
        expected = 2 / admittance
        for state in (0, 1):
            assert np.allclose(zin[state, row], expected, rtol=1e-6)


def test_harmonic_ratios_are_weighted():
    print("checking the 3/5 and 3/7 weights of the harmonic ratios")
    p = dict(plain_network(), kps=0.8, kst=0.5, kpt=0.1, cn=1.2e-12)
    f = search.figures(p)
    z = np.abs(f["z"])
    assert np.allclose(f["ratios"][3], z[:, 1] / z[:, 0])
    assert np.allclose(f["ratios"][5], 0.6 * z[:, 2] / z[:, 0])
    assert np.allclose(f["ratios"][7], 3 / 7 * z[:, 3] / z[:, 0])


def test_band_table_states():
    print("checking the band table at and beside the crossover")
    states = search.band_states(2300, np.array([1700, 2300, 2310, 2700]))
    assert list(states) == [1, 1, 0, 0]


def test_worst_picks_the_largest_in_either_order():
    print("picking the worst carrier with unequal values in both orders")
    mask = np.ones((2, len(search.GRID)), bool)
    values = np.zeros((2, len(search.GRID)))
    values[0, 3] = 0.5
    values[1, 10] = 0.7
    assert search.worst(values, mask) == (0.7, 1, int(search.GRID_MHZ[10]))
    values[0, 3], values[1, 10] = 0.7, 0.5
    assert search.worst(values, mask) == (0.7, 0, int(search.GRID_MHZ[3]))
    by_state = search.worst_by_state(values, mask)
    assert by_state[0] == (0.7, 0, int(search.GRID_MHZ[3]))
    assert by_state[1] == (0.5, 1, int(search.GRID_MHZ[10]))
    assert search.worst(values, np.zeros_like(mask)) == (0.0, -1, 0)


def synthetic(third):
    # a drain impedance of 40 ohms at the fundamental and `third` ohms at 3f, real
    zin = np.zeros((2, len(search.HARMONICS), 3), complex)
    zin[:, 0] = 40.0
    zin[:, 1] = third
    nodes = np.zeros(zin.shape + (search.NODES,), complex)
    nodes[..., 0] = zin / 2
    nodes[..., 1] = -zin / 2
    return zin, nodes


def test_waveform_peak_of_a_sine():
    print("estimating the drain peak of a pure fundamental")
    zin, nodes = synthetic(0.0)
    peaks = search.waveform_peaks(zin, nodes, vddh=2.2, swing=2.0)
    assert np.allclose(peaks["drain"], 4.2, atol=1e-3)


def test_waveform_peak_with_a_third_harmonic():
    print("estimating the drain peak with a third harmonic in phase")
    zin, nodes = synthetic(12.0)
    peaks = search.waveform_peaks(zin, nodes, vddh=2.2, swing=2.0)
    phase = np.linspace(0, 2 * np.pi, 20001)
    third = search.ODD_CURRENT[3]
    expected = 2.2 + np.max(2.0 * np.sin(phase) + 2.0 * 12.0 / 40.0 * third * np.sin(3 * phase))
    assert np.allclose(peaks["drain"], expected, atol=2e-3)


def test_even_harmonics_add_at_their_worst_phase():
    print("adding the common-mode harmonics to the drain peak")
    zin, nodes = synthetic(0.0)
    common = np.zeros((2, len(search.EVEN), 3, search.NODES), complex)
    common[:, 0, :, 0] = 5.0j
    common[:, 1, :, 0] = -10.0
    carriers = np.array([2.2e9, 2.2e9, 4.4e9])
    peaks = search.waveform_peaks(zin, nodes, common, vddh=2.2, swing=2.0, carriers=carriers)
    current = 2 * 2.0 / 40.0
    expected = 4.2 + current * (5.0 * search.EVEN_CURRENT[2] + 10.0 * search.EVEN_CURRENT[4])
    assert np.allclose(peaks["drain"][:, :2], expected, atol=1e-3)
    slower = 4.2 + current * (5.0 * search.EVEN_CURRENT[2] * 0.5 ** search.EVEN_SLOPE[2]
                              + 10.0 * search.EVEN_CURRENT[4] * 0.5 ** search.EVEN_SLOPE[4])
    assert np.allclose(peaks["drain"][:, 2], slower, atol=1e-3)


def test_open_switch_peak_adds_the_centre_tap():
    print("estimating an open switch between its nodes and its gate")
    zin, nodes = synthetic(0.0)
    nodes[:, 0, :, search.TRAP_A] = 0.25
    nodes[:, 0, :, search.TRAP_B] = -0.25
    peaks = search.waveform_peaks(zin, nodes, vddh=2.2, swing=2.0)
    current = 2 * 2.0 / 40.0
    assert np.allclose(peaks["trap"], 2.2 + 0.25 * current, atol=1e-3)
    assert np.allclose(peaks["tertiary"], 2.2, atol=1e-3)


def test_numbers_with_scale_letters():
    print("reading SPICE numbers")
    assert search.number("2.41n") == pytest.approx(2.41e-9)
    assert search.number("220u") == pytest.approx(220e-6)
    assert search.number("0.8") == pytest.approx(0.8)
    with pytest.raises(ValueError):
        search.number("2.41 nH")


def test_mim_side_inverts_the_capacitance():
    print("inverting the cap_cmim side")
    assert search.mim_cap(search.mim_side(1.82e-12)) == pytest.approx(1.82e-12)


def test_committed_values_fail_without_their_files(tmp_path, monkeypatch):
    print("reading values from a missing and a garbled network")
    monkeypatch.setattr(search, "NETWORK", tmp_path / "missing.spice")
    with pytest.raises(FileNotFoundError):
        search.committed()
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("* no values here\n.param lp = many\n")
    monkeypatch.setattr(search, "NETWORK", garbled)
    with pytest.raises(ValueError):
        search.committed()


def test_committed_values_read_back():
    print("reading the committed network and bench")
    p = search.committed()
    for key in ("lp", "ls", "lt", "ln", "cd", "co", "ct", "cn", "cnode", "wn", "ws", "crossover"):
        assert p[key] > 0
