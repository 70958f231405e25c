# Band targets of the output network

This retune was made for a 19.6 um, later 17.6 um, cascode. The wider cascode was given up (doc/notes/slow-corner-knee-current.md), and the network was then adopted with the first-cut cells, with Cd raised to 4.56 pF for their smaller drain capacitance and the drawn array's drain wiring.

The network is tuned for the load line at 2.2 GHz in the closed state first: the third-harmonic ratio, a drain load of 38 to 42 ohms and the passive efficiency. Band flatness and the band move of the tertiary come after these, and the present values meet neither. The network AC bench at tt prints the figures below.

| Figure | Target | Result |
|---|---|---|
| z3_ratio_max | under 0.3 | 0.325 (open state, 1.7 GHz), 0.29 in the closed state |
| Rdiff, 2.2 GHz, closed state | 38 to 42 ohms, within 20 degrees | 38.4 ohms, -15.1 degrees |
| passive efficiency, 2.2 GHz, closed state | 74% or more | 76.0% |
| ripple_db (pi x Ron Thevenin drive) | 0.7 dB or less | 0.47 dB |
| ripple_current_db (current drive) | 0.7 dB or less | 3.56 dB |
| crossover_mhz | 2100 to 2300 | 2699 |
| eff_min_pct | | 71.0% (closed state, 2.5 GHz) |
| vsw_open_max_v | 2.4 V or less | 1.13 V |

## Cause

With a Thevenin drive of pi x Ron the closed state leads by 0.28 dB at 1.7 GHz and ties with the open state at 2.7 GHz, so the open state is not needed. With a current drive the output follows the real part of the drain load, which is about 42 ohms at 1.9 to 2.2 GHz and 26 to 30 ohms at both band edges. The open state then leads from 1.9 GHz up, and the closed state only at 1.7 GHz.

The drain load turns from +35 degrees at 1.7 GHz to -32 degrees at 2.7 GHz. This slope comes from the drain tank (6.4 pF a drain), which the third-harmonic ratio needs, so the band cannot be flattened without giving up that ratio.

## Attempts

| Attempt | z3_ratio_max | Rdiff at 2.2 GHz | Efficiency at 2.2 GHz | Ripple, Thevenin | Ripple, current |
|---|---|---|---|---|---|
| First network, 2.31 pF devices | 0.74 | 34 ohms | 70.3% | 0.28 dB | 2.84 dB |
| Third harmonic and efficiency weighted, kps 0.55 | 0.285 | 30.8 ohms | 70.9% | 1.11 dB | 2.93 dB |
| Ratio under 0.3 in both states, kps 0.57 | 0.300 | 38.5 ohms | 70.9% | 0.78 dB | 2.63 dB |
| Load line weighted, kps 0.77, Cd 3.49 pF | 0.324 | 41.6 ohms | 76.1% | 0.47 dB | 3.64 dB |
| Load line weighted, kps 0.77, Cd 4.05 pF (present) | 0.325 | 38.4 ohms | 76.0% | 0.47 dB | 3.56 dB |

## Next steps

The cells' drive lies between the two drive models, so the flatness on transistors falls between the two ripple figures. A drain load with less slope over the band would need winding Q above 12 or a second tuned element on the secondary.
