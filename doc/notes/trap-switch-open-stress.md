# Trap switch over the hv limit when open at 2.2 GHz

With the trap switch in the channel, an open switch at full code saw a gate-to-drain voltage of 3.76 V at 2.2 GHz, above the 3.63 V limit of sg13_hv devices. The stress bench does not probe the trap switch yet, so these figures come from separate transient runs of the channel (extracted array and switches, ff, VDDH 2.2 V, -40 C, 17 carrier cycles, full code). The network was the one of this revision with only the trap inductors (0.515 nH a half) added, not a network tuned for the trap.

| Carrier | band_sel | Trap switch Vds | Trap switch Vgd | Node a |
|---|---|---|---|---|
| 2.2 GHz | 0 (open) | 3.03 V | 3.76 V | 0.51 to 3.74 V |
| 2.7 GHz | 0 (open) | 2.52 V | 3.37 V | 1.00 to 3.49 V |
| 2.2 GHz | 1 (closed) | 0.28 V | 2.34 V | -0.43 to 0.34 V |
| 1.7 GHz | 1 (closed) | 0.14 V | 2.29 V | -0.42 to 0.36 V |

## Cause

The open switch's nodes sit at VDDH through the bias resistors while its gate is at vss, so the gate-to-drain voltage is VDDH plus the node swing. Over the last three cycles at 2.2 GHz, n_p carries 2.35 V at the carrier and 0.65 V at the third harmonic, and node a follows with 0.49 of both (1.16 V and 0.32 V), the ratio of Cn to Cn plus the node's own capacitance (node capacitor, switch and wiring). The harmonics peak together, so node a reaches 3.53 V in steady state and 3.74 V in the first cycles.

## Fix

Not made in this revision. The swing is set by the ratio of Cn to the node capacitance and by the drain waveform, both of which depend on the network values, which this revision leaves as they were. A larger node capacitor lowers the swing but also lowers the open trap's zero, so the two must be chosen together in the network's AC design with its open-switch budget (3.4 V). Whether band_sel = 0 serves 2.2 GHz depends on the crossover of that network. The open state at 2.7 GHz stays within the limit, and the carriers between 2.2 and 2.7 GHz were not run.

In the closed state the nodes swing about 0.4 V below vss, which forward-biases the switch's junctions slightly at the negative peaks.
