# Third-harmonic drain impedance

This retune was made for a 19.6 um, later 17.6 um, cascode. The wider cascode was given up (doc/notes/slow-corner-knee-current.md), and the network was then adopted with the first-cut cells, with Cd raised to 4.56 pF for their smaller drain capacitance and the drawn array's drain wiring.

In the first network the third harmonic met nearly the same differential drain impedance as the fundamental (0.57 to 0.74 of it at 1.7 GHz, with the 2.31 pF devices). At the fast corner the third harmonic then added to the drain peak, which reached 5.3 to 5.7 V.

## Cause

Above its resonance the primary tank is set by the drain capacitance. With a drain load R and a loaded tank Q of QL = 2 pi f R C at the fundamental, where C is the differential capacitance (half of one drain's), the third harmonic sees about 3 / (8 QL) of R. The first network had 3.2 pF a drain in all, so QL was about 0.6 at 1.7 GHz.

## Fix

The network now carries about 6.1 pF a drain (Cd 4.56 pF, the first-cut devices' 1.14 pF and 0.41 pF of drawn drain wiring). The figures below were printed by `signoff sim signoff/brovane.toml network_ac --corner tt` on the present network. At 2.2 GHz in the closed state the third harmonic sees 8.2 ohms against a 40.4-ohm fundamental (39.6 ohms real), a ratio of 0.20. The ratio rises towards the bottom of the band, where the drain load turns inductive, and it is highest at 1.7 GHz in the open state (z3_ratio_max = 0.351).

| Frequency | 1.7 GHz | 1.9 GHz | 2.1 GHz | 2.2 GHz | 2.3 GHz | 2.5 GHz | 2.7 GHz |
|---|---|---|---|---|---|---|---|
| Ratio, closed state | 0.31 | 0.23 | 0.20 | 0.20 | 0.21 | 0.22 | 0.22 |
| Ratio, open state | 0.35 | 0.27 | 0.23 | 0.22 | 0.22 | 0.23 | 0.24 |

The budget of 0.3 is missed at 1.7 GHz in both states. The open state there is outside its band and is reached only when band_sel is wrong, but the closed state reads 0.311 inside its own band. The searches that held the ratio under 0.3 in both states all settled at kps 0.56 to 0.58 and 70 to 71% passive efficiency at 2.2 GHz, 5 points below the present network.
