# Cell driver overshoot above 1.30 V

With the local rail about 50 mV below VDDL, the out high level of the cell driver reached 1.31 to 1.32 V at ff and -40 C, at the first falling edge after the cell was enabled.

## Cause

The overshoot of the output inverter is 45 to 60 mV, not the 10 to 30 mV that was assumed. When nx rises, the channel charge of the turning-off pull-up and the gate-drain overlap of both devices are pushed into out, and the load is only 16 fingers and 20 fF. The overshoot scales with the inverter size over the load, so it cannot be traded away while the edges stay near 25 ps at ss_cold. A weaker NAND2 pull-up lowered it to 20 to 30 mV but made the falling edge 35 to 45 ps and the duty cycle 70 to 80% at ss_cold.

## Fix

The rail divider was set to about 6% of VDDL (RS about 120 ohm, RB about 1.9 kohm), and the output nMOS was made strong against the pull-up (32u against 40u) so that out starts falling early. The first cycle is the worst, since the rail is at its disabled level then. A 3 pF rail capacitor gave the lowest first-cycle peak of the values tried (1.5, 2, 3 and 5 pF).

| Corner | Disabled drop | Drop at 2.2 GHz | Drop at 2.7 GHz | out peak |
|---|---|---|---|---|
| tt | 71 mV | 102 mV | 109 mV | 1.188 V |
| ss_cold | 64 mV | 94 mV | 101 mV | 1.120 V |
| ff_hot | 79 mV | 112 mV | 119 mV | 1.279 V |
| ff_hot at -40 C | 80 mV | 112 mV | 119 mV | 1.295 V |

The rail now sits outside the 40 to 60 mV window in both states. The lower gate drive raises the unit on-resistance by about 4% at ss_hot (1937 to 2021 ohm a finger for a 50 to 100 mV drop). Note that the margin to 1.30 V at ff and -40 C is 5 mV on a single driver with a DC drain, so the stress bench must confirm it in the array.
