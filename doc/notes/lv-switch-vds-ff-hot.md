# Disabled lv switch above 1.32 V at ff_hot

A shortened stress run (code 128 and the step from code 0 to 255, 12 carrier cycles each, ff_hot) printed `lv_max_v = 1.44`. The peak was the Vds of a disabled switch, at the internal node between the switch and its cascode.

## Cause

While a cell is off, its cascode works as a source follower and charges the middle node to vcas less the hv threshold at its own source-bulk voltage. At ff and 85 C that threshold is about 0.42 V, so with vcas at 0.84 x 2.2 V the node sat at 1.43 V. The plan's estimate of 1.21 V assumed the threshold of a colder or slower device.

## Fix

The cascode divider now sets vcas to 0.745 x VDDH (rppd 30 um wide, 6.02 um and 18.07 um long). The stress bench then printed lv_max_v of 1.275 V at ff_hot and -40 C and 1.263 V at 85 C. The lower overdrive costs cascode current, which the wider unit finger makes up (see `unit-cell-current-limited.md`).
