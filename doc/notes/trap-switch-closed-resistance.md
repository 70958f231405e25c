# Trap switch too resistive when closed

The first trap switch had a 220 um hv switch, the width of the network design. Its closed series resistance (trap_switch_dc, 40 mA at 2.2 GHz, schematic) read 10.41 ohm at tt and 17.56 ohm at ss_hot, against the 9.44 ohm that the output network's AC design takes for the switch and both Cn halves.

## Cause

The switch channel alone accounts for it. An ammeter in series with the switch gave its own impedance from the node voltages a and b.

| 220 um switch | 4 mA | 40 mA |
|---|---|---|
| tt | 9.29 ohm | 10.40 ohm |
| ss_hot | 14.24 ohm | 17.96 ohm |

The gate held its rail within 0.04 mV of ripple, and the same run with the gate on an ideal source read 17.64 ohm, so the level shifter's buffer is not the cause. The nodes a and b sit 3 mV above vss and swing in opposite phase (0.35 V peak each at ss_hot), with no common-mode swing. At tt and small signal the switch matches the 5.13 ohm for 400 um of the network design. At 40 mA the switch carries 0.7 V peak at ss_hot, and the channel's resistance rises with that voltage. The slow and hot corner adds the rest, with VDDH (the gate drive) at 1.8 V.

## Fix

The switch is 440 um, 22 fingers of 20 um. At ss_hot and 40 mA the switch alone reads 8.47 ohm at 400 um and 7.60 ohm at 440 um. The wider switch leaves about 1.8 ohm for the strap resistance, which the capacitance-only extraction does not include. The closed series resistance of the schematic now reads 4.77 to 7.67 ohm over the four corners of the switch's own configuration.

The wider switch adds about 0.08 pF of off capacitance to each node, so the node capacitors are 0.85 pF instead of 0.92 pF. An AC run of the open switch at tt then gives the differential series capacitance of the first design within 0.3% at 6.6 GHz (0.2714 pF against 0.2707 pF), so the open trap's zero moves by about 0.1%. The gate is 0.66 pF, which the shifter's out buffer, sized for the 1.2 pF gate of the tertiary switch, still charges well within the start-up limit.
