# Device capacitance of the wider cascode

This retune was made for a 19.6 um, later 17.6 um, cascode. The wider cascode was given up (doc/notes/slow-corner-knee-current.md), and the network was then adopted with the first-cut cells, with Cd raised to 4.56 pF for their smaller drain capacitance and the drawn array's drain wiring.

The network AC bench models the drains of one half as a capacitor. With the cascode finger at 19.6 um, a small-signal AC probe of one half at tt (drain at 2 V, vcas 1.49 V, 2.2 GHz) gives the values below. The half is 255 fingers built as four-finger units, as in the cell array.

| Cascode finger | lv gate 0 V | lv gate 1.14 V | Mean |
|---|---|---|---|
| 9.8 um | 1.04 pF | 1.24 pF | 1.14 pF |
| 19.6 um | 2.07 pF | 2.55 pF | 2.31 pF |

The bench now uses cdev = 2.31 pF.

## Cause of the old figure

The first network used 0.87 pF off and 2.55 pF on for the 9.8 um cascode. The same probe does not reproduce them, and single-finger devices (ng = 1) give 1.54 and 1.65 pF instead. The old figures were probably taken at another bias or from another structure, but this was not confirmed.

## Caveat

The drain capacitance depends strongly on the drain voltage, because the cascode leaves saturation near the bottom of the swing. For the 19.6 um cascode with the switch on, it is 6.0 pF at 0.5 V, 3.1 pF at 1 V, 2.3 pF at 3 V and 2.0 pF at 4 V. The mean at 2 V is only a starting point, so check the tuning on transistors with the band bench. If the large-signal value differs, change Cd by the difference, because the network depends on the total drain capacitance only.
