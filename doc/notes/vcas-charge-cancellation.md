# vcas sag at a code step

Enabling a cell pulls its cascode sources down from the idle level and turns the cascode channel on, and the charge comes from vcas. The channel bench prints the largest excursion of vcas in the 2.3 ns after a step from code 0 to 255, against its mean over the cycle before the step (vcas_step_mv, a sag positive). With the replica bias and no cancellation it read 17.6 mV at ss_cold, 30.8 mV at tt and 45.6 mV at ff_hot (the ff_hot and tt runs with the schematic array, ss_cold extracted).

## Cause

The sag follows the cascode's gate charge, which grows with its overdrive and its width, so the fast corner draws the most. The decoupling (ten 10 pF cap_cmim) and the bias's 17-ohm Thevenin resistance set how fast it recovers (about 1.7 ns), not how deep it goes.

## Fix

Each enable drives a small cap_cmim to vcas (spice/channel.spice), which injects the opposite charge as the cell turns on: 100 fF for an MSB cell and the binary fractions of it for the LSB cells, so a carry stays balanced. The injected charge scales with VDDL, while the drawn charge grows faster from ss_cold to ff_hot, so one value cannot null both corners. Runs of the channel bench with the array extracted:

| Cancellation, MSB cell | ss_cold | ff_hot |
|---|---|---|
| none | 17.6 mV | 45.6 mV (schematic array) |
| 66 fF | -11.0 mV | 29.7 mV |
| 100 fF | -16.5 mV | 23.2 mV |
| 167 fF | -26.7 mV | |

100 fF halves the worst excursion and splits it between the two corners. The output and efficiency at full code moved by under 0.01 dB between these runs.
