# Band targets of the output network

This retune was made for a 19.6 um, later 17.6 um, cascode. The wider cascode was given up (doc/notes/slow-corner-knee-current.md), and the network was then adopted with the first-cut cells, with Cd raised to 4.56 pF for their smaller drain capacitance and the drawn array's drain wiring.

The network is tuned for the load line at 2.2 GHz in the closed state first: the third-harmonic ratio, a drain load of 38 to 42 ohms and the passive efficiency. Band flatness and the band move of the tertiary come after these, and the present values meet neither. The present network gives the figures below in `signoff sim signoff/brovane.toml network_ac --corner tt`.

| Figure | Target | Result |
|---|---|---|
| z3_ratio_max | under 0.3 | 0.351 (open state, 1.7 GHz), 0.311 in the closed state at 1.7 GHz |
| Rdiff, 2.2 GHz, closed state | 38 to 42 ohms, within 20 degrees | 39.6 ohms, -11.2 degrees |
| passive efficiency, 2.2 GHz, closed state | 74% or more | 75.9% |
| ripple_db (pi x Ron Thevenin drive) | 0.7 dB or less | 0.46 dB |
| ripple_current_db (current drive) | 0.7 dB or less | 3.34 dB |
| crossover_mhz | 2100 to 2300 | 2698 |
| eff_min_pct | | 70.9% (closed state, 2.5 GHz) |
| vsw_open_max_v | 2.4 V or less | 1.13 V |

## Cause

With a Thevenin drive of pi x Ron the closed state leads by 0.29 dB at 1.7 GHz and ties with the open state at 2.7 GHz, so the open state is not needed. With a current drive the output follows the real part of the drain load. In the closed state it is 40 to 42 ohms at 1.9 to 2.2 GHz and 28 to 29 ohms at both band edges, and in the open state it peaks at 48.6 ohms at 2.1 GHz. The open state then leads from 1.9 to 2.5 GHz, and the closed state at 1.7 and 2.7 GHz by about 0.1 dB.

The drain load turns from +37 degrees at 1.7 GHz to -29 degrees at 2.7 GHz in the closed state, and from +40 to -47 degrees in the open state. This slope comes from the drain tank (about 6.1 pF a drain), which the third-harmonic ratio needs, so the band cannot be flattened without giving up that ratio.

## Attempts

| Attempt | z3_ratio_max | Rdiff at 2.2 GHz | Efficiency at 2.2 GHz | Ripple, Thevenin | Ripple, current |
|---|---|---|---|---|---|
| First network, 2.31 pF devices | 0.74 | 34 ohms | 70.3% | 0.28 dB | 2.84 dB |
| Third harmonic and efficiency weighted, kps 0.55 | 0.285 | 30.8 ohms | 70.9% | 1.11 dB | 2.93 dB |
| Ratio under 0.3 in both states, kps 0.57 | 0.300 | 38.5 ohms | 70.9% | 0.78 dB | 2.63 dB |
| Load line weighted, kps 0.77, Cd 3.49 pF | 0.324 | 41.6 ohms | 76.1% | 0.47 dB | 3.64 dB |
| Load line weighted, kps 0.77, Cd 4.05 pF, 19.6 um cascode | 0.325 | 38.4 ohms | 76.0% | 0.47 dB | 3.56 dB |
| The same network, Cd 4.56 pF, first-cut cells (present) | 0.351 | 39.6 ohms | 75.9% | 0.46 dB | 3.34 dB |

## Next steps

The cells' drive lies between the two drive models, so the flatness on transistors falls between the two ripple figures. A drain load with less slope over the band would need winding Q above 12 or a second tuned element on the secondary.
