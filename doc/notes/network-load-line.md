# Output network for the load line

This retune was made for a 19.6 um, later 17.6 um, cascode. The wider cascode was given up (doc/notes/slow-corner-knee-current.md), and the network was then adopted with the first-cut cells, with Cd raised to 4.56 pF for their smaller drain capacitance and 0.66 pF of drain wiring (the present array extracts 0.41 pF, so each drain carries about 0.25 pF less than this design assumed).

The network is tuned for the cells' load line at 2.2 GHz in the closed state (band_sel 1). With the first-cut cells it presents 39.6 ohms at -11 degrees between the drains, holds the third-harmonic drain impedance at 0.20 of the fundamental's, and passes 75.9% of the drain power to 50 ohms (`signoff sim signoff/brovane.toml network_ac --corner tt`). The 19.6 um design below had 38.4 ohms at -15 degrees and 76.0%.

| Element | Value |
|---|---|
| Primary, whole | 1.69 nH (half 0.47 nH, kpp 0.8) |
| Secondary | 2.27 nH |
| Tertiary, whole | 2.27 nH (half 1.03 nH, ktt 0.1) |
| kps, kst, kpt (whole windings) | 0.77, 0.55, 0.19 |
| Cd, each drain | 4.56 pF (cap_cmim 55.1 um square) with the first-cut cells |
| Co | 0.71 pF (cap_cmim 21.7 um square) |
| Ct, each half | 2.39 pF (cap_cmim 39.9 um square) |
| Tertiary switch | sg13_hv_nmos, w = 800 um, l = 0.45 um, 40 fingers |

Every winding has Q = 12 at the carrier. A kps of 0.77 is at the top of what stacked windings reach on chip, so a field solution of the drawn transformer must confirm it before layout. The passive efficiency follows kps closely: networks with kps near 0.57 reach only 70 to 71% at 2.2 GHz.

## Choice of the drain load

At the slow corner the cells are current-limited, so a higher drain load raises both output and drain efficiency. At the fast corner the cells are nearly voltage-limited, and a higher load lowers the last code step and raises the drain peak. The channel at full code and 2.2 GHz (schematic, no wire loads, 19.6 um cascode finger) gives the figures below for two networks of this family.

| Network | ss_hot output, DE | tt output, DE, total supply | ff_hot last step | ff_hot drain peak |
|---|---|---|---|---|
| Rdiff 38.4 ohms, Cd 4.05 pF (chosen) | 18.10 dBm, 29.3% | 21.43 dBm, 36.4%, 444 mW | 0.271 | 4.56 V |
| Rdiff 41.6 ohms, Cd 3.49 pF | 18.27 dBm, 30.8% | 21.24 dBm, 35.9%, 431 mW | 0.254 | 4.65 V |

The 41.6-ohm network is only 0.004 above the last-step limit and 0.05 V above the estimated drain peak, so the 38.4-ohm network is used. Neither meets the typical supply power of 420 mW, which needs less power on the cell side. The cascode finger was then narrowed to 17.6 um and the drivers were resized (doc/load_line.md), and Cd was raised from 4.05 to 4.25 pF to take the place of the smaller device capacitance (2.07 pF a half at 2 V, mean of switch off and on).

## Tertiary switch

With Ct = 2.39 pF a half the closed switch carries 1.73 V across each Ct half, and the open switch sees 1.13 V at most, both for 1.4 V of fundamental on each drain. The switch is 800 um wide, the limit set by the level shifter that charges its gate.
