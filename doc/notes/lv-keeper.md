# Keeper on the switch drain

With the replica bias (doc/notes/replica-cascode-bias.md) the stress bench at ff_hot and 85 C gave 1.268 V on the switch drain of the disabled 8-LSB cell at code 128, with the array extracted. That is within the specification's 1.32 V but over the 1.25 V that the design holds for a disabled switch drain.

## Cause

A disabled cell's cascode works as a source follower with no load. Its switch drain rises until the cascode's subthreshold current meets the switch's leakage, which is well above vcas less the cascode threshold. A one-finger DC trial outside the bench set put it at 1.134 V at ff_hot with the replica bias, and the drain swing of the running cells lifts it further through the cascode's drain-source capacitance. The hv cascode wants the opposite: its gate less its threshold must stay high, or an enabled cascode sees the drain peak less a low source.

## Fix

Every unit cell has a keeper, a diode-connected sg13_lv_nmos from its switch drain to VSS, one finger of 0.15 um a unit finger at L 2 um (cells/unit_cell.sch, drawn beside each switch in the array). It conducts only above the lv threshold, so it holds a disabled switch drain near 0.9 V, while an enabled switch drain, which sits low for half of each cycle, passes it a few microamps.

The trial was made before the layout, with the keepers added to a copy of the extracted array and to the schematic, in the stress bench at ff_hot and the channel bench at ss_cold:

| Figure | Without keeper | With keeper |
|---|---|---|
| Largest lv figure in the unit cells, 85 C | 1.268 V, Vds of the disabled 8-LSB switch at code 128 | 1.251 V, a switch's Vgs (its Vds 0.961 V) |
| Largest lv figure in the unit cells, -40 C | 1.263 V, a switch's Vgs | 1.264 V, a switch's Vgs (its Vds 0.836 V) |
| Largest cascode Vds, 85 C and -40 C | 3.481 V, 3.791 V | 3.495 V, 3.810 V |
| ss_cold output and drain efficiency | 17.30 dBm, 34.7% | 17.27 dBm, 34.3% |

With the keeper every switch Vds stays under the switch's gate level, and the largest lv figure in the unit cells is a gate-source voltage from its driver. The keeper costs 0.03 dB and 0.4 points at ss_cold and raises the cascode Vds by under 20 mV. The cascode figure at -40 C is over the hv row with or without the keeper. It comes from the drain peak at 1.7 GHz in the high-band state and is left to the band work. The drawn keepers add about 0.9 fF of wiring to each switch drain.

In the CI run of commit 916d17e, with the keepers drawn and the array extracted, the unit-cell switches peak at 1.260 V at -40 C and 1.255 V at 85 C, again their gate-source voltage, and the cascode at 3.91 V and 3.55 V. The cascode's rise over the trial comes mostly from the new cell drivers (doc/notes/cells-logic-overstress-local-rails.md).
