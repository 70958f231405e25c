# Cell drivers and clock tapers above 1.32 V at ff

With every sg13_lv device of the channel in the overstress row, the stress bench at ff_hot and -40 C (`signoff sim signoff/brovane.toml stress --corner ff_hot --at temp=-40`, schematic drivers and tapers, extracted array) printed `lv_max_v = 1.452` V. The peak was the Vgs of the output inverter's nMOS in every cell driver, that is the NAND2 output nx, at code 0 before the step to 255 (run 8). The unit-cell switches reached 1.269 V, the tapers 1.382 V.

## Cause

The step run was repeated outside signoff with the driver and taper nodes written out, and every device was checked between its own terminals.

- A disabled driver holds nx high through the 1u enable pull-up alone. On each rising clock edge MN1 turns on towards its floating source n1 (0.59 V) and MP1 releases its channel charge, so nx rose 132 mV above VDDL and decayed over several hundred ps.
- Every node that switches on VDDL overshoots its supply by 45 to 65 mV on the edge that precedes its own transition, because the input edge reaches it through the gate-drain capacitance before the pull-down acts. The taper's first-stage output reached 1.382 V and the clock line 1.380 V. An enabled nx reached 1.386 V and undershot to -62 mV, which put 1.382 V across the enable pull-up's gate and drain.
- A gate on a port sits exactly at vlogic, and the logic coupled back into the pins: the enable pins rose 18 mV above vlogic and the clock pins 0.1 mV.

Moving the NAND2 onto the local rail was tried first. A cell that was enabled while the clock rose (the enable edge reaches the NAND2 about when the clock does in the step run) lifted nx 120 to 140 mV above its rail, because the keeper was already half off and the enable pull-down not yet on. Extra bleed on the rail while the cell was disabled met 1.30 V at the step time of the bench but gave 1.307 V with the step 23 ps earlier.

## Fix

Each cell driver is now a clock inverter and a NOR2 output stage, all on the cell's local rail. The inverter runs in every state, so nx sees the same overshoot whether the cell is disabled, enabled or being enabled. A 160u header gated by the inverted enable feeds the output pull-up, and an 8u clamp holds a disabled output low. The enable pin drives a divider to 0.95 of its level before any gate.

The clock driver terminates its input in 2.6 kohm, so the 50-ohm source sets the pin 2% below vlogic. The first stage has a rail of its own (95 ohm, 3 pF) and the three later stages share the taper rail (10 ohm, 220 pF). Both rails and each driver rail have a bleeder, because the first edges after the clock starts from rest land on the rail's static level and overshoot as much as the later ones. The bleeders are two diode-connected nMOS in series, which track the overshoot across corners better than a resistor:

| Corner, rail voltage | 2 x 10u/0.5u diodes | Resistor |
|---|---|---|
| ff, -40 C, 1.2 V | 0.48 mA | 1 (reference) |
| ff, 85 C, 1.2 V | 0.40 mA | 1.0 |
| tt, 27 C, 1.1 V | 0.24 mA (0.49) | 0.84 |
| ss, 85 C, 0.96 V | 0.10 mA (0.20) | 0.67 |

The first-stage p/n ratio of 2.6 and the clock inverter (24u/12u) were set so that the gate duty cycle at ss_hot stays near 50% on the lower rails.

## Results

Stress at ff_hot, every run of the bench (signoff sim, schematic drivers and tapers, extracted array), on the revision with the divider bias and without the keeper:

| Figure | -40 C | 85 C |
|---|---|---|
| lv_max_v | 1.299 V | 1.293 V |
| Cell drivers | 1.299 V | 1.293 V |
| Clock tapers | 1.293 V | 1.293 V |
| Unit-cell switches | 1.269 V | 1.258 V |
| hv_max_v | 3.919 V | 3.512 V |

The driver peak is the clock inverter's output at the first clock edges of a run, and the taper peak is the first-stage output. The devices on the clock pin see 1.292 V. The step run was also repeated outside signoff with the step 23 ps earlier and later, and the drivers stayed within 1.29 V.

The channel on the same revision (signoff sim, schematic drivers, extracted array) against the run of the previous drivers:

| Figure | tt | ss_hot |
|---|---|---|
| pout_dbm | 20.07 (20.07) | 14.25 (14.18) |
| de_pct | 38.19 (37.52) | 20.68 (20.24) |
| ptotal_mw | 360.9 (360.5) | |
| pvddl_mw | 94.8 (89.5) | |
| step_ratio_min | 0.543 (0.551) | |
| code0_dbc | -78.1 (-109.2) | -71.2 (-101.5) |

Code zero rises by about 30 dB, because the clock inverter of a disabled cell still switches and couples into the clamped switch gates. It stays far below the -40 dBc of its row. The stress runs take about 35% more CPU time than before (1125 s and 1209 s), since the drivers and tapers now hold about 160 more transistors.
