# Cascode bias referenced to a replica

With vcas at a fixed 0.72 of VDDH, the slow corners were starved (14.18 dBm and 20.2% at ss_hot with the array extracted) while ff_hot was already near compression. This note is the fourth attempt at the output_power and drain_efficiency rows, after the three of doc/notes/slow-corner-knee-current.md.

## Cause

The cascode runs at a small overdrive, and a divider makes vcas a fixed fraction of VDDH. The low supply and the high hv threshold of the ss corner then both take from the same overdrive, and the fast corner gets both back. The `load_line` bench on the divider bias gave a knee current of 0.300 mA a finger at ss_hot and 0.825 mA at ff_hot (a spread of 2.75), 1.052 mA at ff and -40 C (3.51).

## Fix

The lower leg of the divider is now a diode-connected sg13_hv_nmos replica of the cascode (7 fingers of 9.8 um at L 0.45 um) under one 30 um by 7.5 um rppd from VDDH (cells/cascode_bias.sch). vcas is then the replica's gate-source voltage at about 0.7 mA a finger, so it rises where the hv threshold is high and falls where it is low. The idle switch drain, which sits near vcas less the cascode threshold, moves less over process.

A one-finger DC trial of the replica with a schematic copy of the cells, outside the bench set, compared the lower legs:

| Lower leg | Top rppd length | Knee-current spread, ss_hot to ff_hot, to ff -40 C | Idle switch drain at ff_hot, DC |
|---|---|---|---|
| rppd 17.48 um (divider) | 6.59 um | 2.75, 3.51 | 1.107 V |
| replica, 7 fingers | 7.5 um | 2.11, 2.43 | 1.134 V |
| replica, 7 fingers | 8 um | 2.11, 2.41 | 1.118 V |
| rppd 3 um over a replica of 10 fingers | 6 um | 2.18, 2.62 | 1.205 V |
| rppd 4 um over a replica of 14 fingers | 6 um | 2.19, 2.65 | 1.181 V |

An rppd in series with the replica adds a drop that grows with the bias current, which is largest at the fast corner, so it widens the spread. The lower leg is therefore the replica alone. The rest of the spread is mobility and the switch's on-resistance. The replica's small-signal resistance (about 20 ohms) parallels the 70-ohm rppd, so the bias recovers faster than the 43-ohm divider did, and it draws 7.3 mA at tt (14.7 mW against 18.8 mW).

## Results

The channel bench, with the array and the tertiary switch extracted, on the first bias with the previous level shifter (runs of `signoff sim signoff/brovane.toml channel --corner C`):

| Corner | Output | Drain efficiency | Total supply | Last step |
|---|---|---|---|---|
| ss_hot | 16.46 dBm | 28.6% | 222 mW | 0.871 |
| ss_cold | 16.89 dBm | 31.5% | 224 mW | 0.897 |
| tt | 20.44 dBm | 39.5% | 370 mW | 0.447 |
| ff_hot | 21.67 dBm | 38.9% | 494 mW | 0.300 |

The slow-corner output and efficiency rows are met with this bias, and the typical power stays under 400 mW. The last step at ff_hot is 0.300, where the divider gave 0.316. With the keeper, the restored level-shifter buffer and the new drivers, the CI run of commit 916d17e gives 16.67 dBm and 29.9% at ss_hot, 17.66 dBm and 36.4% at ss_cold, 377 mW at tt and a last step of 0.302 at ff_hot (README results table).

The stress bench at ff_hot, same netlist, gave an lv peak in the unit cells of 1.263 V at -40 C and 1.268 V at 85 C (1.269 V and 1.251 V on the divider). At 85 C the peak is the switch drain of the disabled 8-LSB cell at code 128 (1.268 V), and an enabled cell's switch drain in its off half-cycle reaches 1.258 V at full code. At -40 C the peak is a switch's gate-source voltage from its driver. The disabled drain is within the 1.32 V row, but over the 1.25 V that the design holds for it.

## Stopped run at ff_hot

A trial of this bias made before the design, with the schematic array and a slightly longer top rppd, had stopped at ff_hot with "timestep too small" at 4.09 ns on node t_p, where en_b0 starts to rise for code 1. The same point was run four times on this revision, at ff_hot (85 C): with the array extracted and with the schematic array, each with a 7.5 um and an 8.2 um top rppd. All four ran to the end and gave their figures. The trial's netlist was not kept, so the stop could not be traced to a node, and no shunt was added. The channel run at ff_hot in every sign-off run covers this point.
