# Output network with the switched trap

The drains carry a switched third-harmonic trap beside the transformer. A series Ln and Cn runs from each drain. Ln is in the output network (`spice/output_network.spice`), outside the drawn core and with Q = 12 at the carrier. Cn is in the trap switch cell, which also holds a node capacitor from each Cn to vss and an sg13_hv switch across the two nodes. band_sel = 1 closes both the tertiary switch and the trap switch, so Cn alone completes the trap. band_sel = 0 opens both, so Cn is in series with its node capacitor. The closed trap adds more capacitance to each drain at the carrier than the open one, which moves the drain resonance, and in both states its zero sits between the third and the fifth harmonic. The tertiary stays active and leads at the low band edge.

## Band table

| Carrier | band_sel | Tertiary and trap switches |
|---|---|---|
| 1.7 GHz up to 2.3 GHz | 1 | closed |
| above 2.3 GHz up to 2.7 GHz | 0 | open |

The same table stands in the header of `spice/output_network.spice`, and the network AC deck holds it as `crossover`. On transistors at tt the open state gives 0.03 dB more at 2.2 GHz and 0.14 dB more at 2.3 GHz (band bench below), which is within the band's ripple, so 2.2 GHz stays in the closed state with the channel bench's staircase.

## Values

| Element | Value |
|---|---|
| Primary, whole | 2.37 nH (half 0.659 nH, kpp 0.8) |
| Secondary | 3.93 nH |
| Tertiary, whole | 7.21 nH (half 3.278 nH, ktt 0.1), Lt/Ls 1.83 |
| kps, kst, kpt (whole windings) | 0.80, 0.58, 0.20 |
| Cd, each drain | 1.86 pF (cap_cmim 35.1 um square) |
| Co | 0.45 pF (cap_cmim 17.4 um square) |
| Ln, each half | 0.340 nH |
| Cn, each half (trap switch `cn`) | 1.45 pF |
| Node capacitor, each (trap switch `cnode`) | 1.95 pF |
| Trap switch | sg13_hv_nmos, 440 um, 22 fingers |
| Ct, each half (tertiary switch `ct`) | 0.64 pF |
| Tertiary switch | sg13_hv_nmos, 800 um, 40 fingers |

The trap's zero sits at 7.2 GHz with the switch closed and at 9.5 GHz with it open. Every cap_cmim is within 75 um square. kps = 0.80 is at the top of what stacked windings reach, and no field solution stands behind it yet.

## AC figures

You get the figures below with `signoff sim signoff/brovane.toml network_ac --corner tt`, and the search's report of the committed values with `python3 tools/network_search.py --check` (a search from them without `--check`). Both evaluate the 3f, 5f and 7f ratios on a 10 MHz carrier grid from 1.7 to 2.7 GHz and print the worst carrier of each state, because a pole at 5f is narrow enough to pass between the band points. The 5f and 7f drain impedances are weighted by 3/5 and 3/7.

| Figure | Budget | Result |
|---|---|---|
| Delivered-power ripple, six band points, band table's state, pi x Ron drive | 0.7 dB | 0.50 dB |
| The same, current drive | 0.7 dB | 0.64 dB |
| 3f drain impedance over the fundamental's, serving state, every grid carrier | 0.3 | 0.29 (1.7 GHz, closed) |
| 5f, weighted by 3/5 | 0.3 | 0.29 (1.9 GHz, closed) |
| 7f, weighted by 3/7 | 0.3 | 0.16 (1.7 GHz, closed) |
| Passive efficiency, band points and 2.2 GHz | 70% | 70.8% (2.3 GHz, closed) |
| Rdiff at 2.2 GHz, closed state | 38 to 45 ohms, within 20 degrees | 39.0 ohms at -7.5 degrees |
| Lead of state 1 at 1.7 GHz, of state 0 at 2.7 GHz (smaller of both drives) | above 0 | 0.15 dB, 0.32 dB |
| Open trap and tertiary switches with their harmonics, estimate at 2.2 V | 3.4 V | 3.54 V and 3.59 V at 2.31 GHz, missed |
| 3f ratio of the state that does not serve the band points | as low as the budgets allow | 0.57 (1.7 GHz, open) |

The drain and switch peaks of the AC deck are estimates at 2.2 V. The differential drain current is taken as a square wave whose third harmonic is 0.6 of the fundamental, and the common-mode 2f and 4f are added at their worst phase with the fractions read from the transients below. The estimate ranked candidates wrongly at 2.7 GHz, and only a transient can judge the hv row.

## Drain and switch peaks at ff, -40 C

Transients of the channel at ff, -40 C with the first candidate below (full code from rest, 17 carrier cycles, drains, the switch drains under the cascodes, vcas, both switch nodes and both gates saved) show where the peaks come from. The steady drain was split into its harmonics over the last two cycles.

| Carrier, state | Drain DC and fundamental | Steady drain peak | Without 2f and 4f | Cascode source at the peak | Largest drain peak |
|---|---|---|---|---|---|
| 1.7 GHz, closed | 2.10 V, 2.07 V | 4.53 V | 4.33 V | 0.83 V | 4.52 V (4th cycle) |
| 2.7 GHz, open | 2.05 V, 2.19 V | 4.60 V | 4.24 V | 0.87 V | 4.76 V (first cycle) |

The causes are these.

1. The cells bottom the drains (0.1 V) at ff, -40 C, so the fundamental is as large as the drain's DC level and the peak sits near twice VDDH before any harmonic.
2. The even harmonics add 0.2 to 0.4 V at the peak. The two halves draw them in common mode, where the differential trap does not act. Their current is 0.40 and 0.13 of the fundamental's at 1.7 GHz (2f and 4f) and 0.21 and 0.06 at 2.7 GHz, against a common-mode drain impedance of 4 to 26 ohms that the primary's even-mode inductance (0.2 x lp), the drain capacitance and the trap branch set.
3. A full-code start from rest adds 0.15 to 0.2 V in the first cycle at 2.2 and 2.7 GHz, and a step from code 0 to 255 adds 0.25 to 0.45 V in the first cycle after it.
4. The open trap switch's node carries 1.26 V of fundamental, 0.45 V of 3f and 0.47 V of 4f at 2.7 GHz. The 4f comes from the open trap's common-mode series resonance near 10 GHz, and the gate moves by 0.4 V with the nodes' common-mode swing, so the switch reaches 4.04 V against 3.4 V.
5. The open tertiary switch's node carries 0.59 V of 3f at 2.7 GHz, and the switch reaches 3.85 V.
6. The stress bench runs both states at every carrier, and its figure is set by 1.7 GHz with the switches open, the state that does not serve that carrier, where the third-harmonic ratio is 0.64.

No network value tried here brings the steady drain in the serving state under the 4.45 V that the cascode needs at ff, -40 C, and the overstress_hv row stays open.

## Candidates

These are the recorded attempts at the overstress_hv row with the trap. Each was run on transistors with the cell array and the tertiary switch extracted and the trap switch from its schematic: `band --corner tt`, `stress --corner ff_hot` at -40 C and `channel --corner ss_hot`. The 85 C stress was run for the adopted candidate only. Candidates 2 and 3 were simulated from copies of this worktree that differed only in the values below. The stress bench's hv_max_v includes the state that does not serve the carrier. The serving-state peaks come from the bench's per-run log where it rose, and otherwise from a transient of the same channel at ff, -40 C with the tertiary switch from its schematic (the bench's code-128 run was not repeated there).

| Candidate | 1: review trial | 2: search over 1f to 7f with the wrong state weighted (adopted) | 3: candidate 1 with a larger node capacitor |
|---|---|---|---|
| Lp whole, Ls, Lt/Ls | 2.41 nH, 3.61 nH, 1.67 | 2.37 nH, 3.93 nH, 1.83 | as 1 |
| kps, kst, kpt | 0.80, 0.49, 0.12 | 0.80, 0.58, 0.20 | as 1 |
| Cd, Co | 1.82 pF, 0.61 pF | 1.86 pF, 0.45 pF | as 1 |
| Ln, Cn, node capacitor, Ct | 0.515 nH, 1.17 pF, 0.85 pF, 0.83 pF | 0.340 nH, 1.45 pF, 1.95 pF, 0.64 pF | 0.515 nH, 1.17 pF, 1.70 pF, 0.83 pF |
| AC ripple, pi x Ron and current drive | 0.27 dB, 0.75 dB | 0.50 dB, 0.64 dB | 0.28 dB, 1.03 dB |
| AC 3f, 5f, 7f ratios, serving state | 0.25, 0.32, 0.13 | 0.29, 0.29, 0.16 | 0.25, 0.32, 0.13 |
| AC efficiency, Rdiff at 2.2 GHz | 71.7%, 41.3 ohms at -7.7 degrees | 70.8%, 39.0 ohms at -7.5 degrees | 71.7%, 41.3 ohms at -7.7 degrees |
| AC open switches, estimate (trap, tertiary) | 4.04 V, 3.60 V | 3.54 V, 3.59 V | 3.61 V, 3.44 V |
| AC 3f ratio of the other state | 0.64 | 0.57 | 0.54 |
| Band at tt, transistors, read at carrier cycles 10 to 12 | 0.45 dB (19.79 to 20.24 dBm) | 0.56 dB (19.60 to 20.16 dBm) | 0.49 dB (19.72 to 20.21 dBm) |
| Stress at ff, -40 C, hv_max_v | 4.17 V, cascode of LSB cell b0 (xb0_xp0), 1.7 GHz open | 4.06 V, cascode of LSB cell b0 (xb0_xp0), 1.7 GHz open | 4.17 V, cascode of LSB cell b0 (xb0_xp0), 1.7 GHz open |
| Stress at ff, 85 C, hv_max_v | not run | 3.66 V, cascode of LSB cell b0 (xb0_xp0), 1.7 GHz open | not run |
| Serving state: 2.2 GHz closed, full code | 3.63 V | 3.75 V | 3.71 V |
| Serving state: 1.7 GHz closed | 3.70 V | 3.83 V | not run |
| Serving state: 2.7 GHz open (first cycle) | 3.96 V | 3.93 V | not run |
| Serving state: step from code 0 to 255, 2.2 GHz | 3.73 V | 3.85 V | not run |
| Open switches at 2.7 GHz (trap, tertiary) | 4.04 V, 3.85 V | 3.49 V, 3.78 V | not run |
| Wrong state, 2.2 GHz open | 3.85 V | 4.00 V | 3.76 V |
| lv_max_v at ff, -40 C | 1.299 V | 1.300 V | 1.299 V |
| ss_hot at 2.2 GHz, better state (closed state) | 16.84 dBm (16.56 dBm), 31.3% | 16.66 dBm (16.28 dBm), 29.8% | 16.85 dBm (16.53 dBm), 31.4% |

The stress bench measures the tertiary switch and the level shifters but not the trap switch, so the trap switch's peaks above come from the transients only.

## Outcome

Candidate 2 is the design. It meets band flatness at tt (0.56 dB) and the output and efficiency rows at ss_hot (16.66 dBm and 29.8% in the better state at 2.2 GHz, 16.28 dBm in the closed state that the band table gives there), and it has the lowest hv peak of the three at ff, -40 C: 4.06 V against 4.17 V. At 85 C it reads 3.66 V, also in the open state at 1.7 GHz, and its lv peak is 1.294 V. Its highest cascode peak in the serving states is 3.93 V (2.7 GHz, first cycle from rest) against 3.96 V for candidate 1, but it is 0.1 V higher than candidate 1 in the closed state at 1.7 and 2.2 GHz.

The overstress_hv row stays open. Its best figure with the trap is 4.06 V at ff, -40 C (cascode of LSB cell b0 at 1.7 GHz with the switches open), and 3.93 V in the band table's state. The previous network without the trap read 3.91 V in the same bench, with band flatness at 1.37 dB. The open switches also miss their 3.4 V budget in the serving state (trap switch 3.49 V, tertiary switch 3.78 V at 2.7 GHz). Closing the row needs the steady drain in the serving state under about 4.45 V at ff, -40 C, so it has to come from the even-harmonic drain current, the first cycles after a code step, or a higher cascode source, not from the differential network values alone.
