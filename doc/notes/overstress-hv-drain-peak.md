# Cascode overstress at the fast corner

The stress bench gives the largest cascode Vds at ff_hot and -40 C, above the specification's 3.63 V in every revision so far.

## Cause

A full-code run from rest at ff and -40 C, 1.7 GHz in the open tertiary state (the worst case of the first cut), was made with the drains, the switch drains, the gates and vcas saved. The drain sits near 0 V for almost half the cycle, because the cells are strong enough there to bottom it, and then rises to a 5 V peak with a shoulder near 3.4 V, which is the third harmonic of a drain impedance that is larger at 5.1 GHz than at 1.7 GHz in that state (network_ac: 1.13 times the fundamental's). The switch drain under the cascode sits near 0.9 V at the peak, so the cascode sees about 4.1 V.

## Attempts

| Attempt | Change | Cascode Vds at ff_hot, -40 C and 85 C |
|---|---|---|
| first cut | | 4.80 V and 4.24 V (schematic), 4.92 V and 4.32 V with the drawn array extracted |
| 1 | wider cascode with a network that holds the third harmonic at 0.2 of the fundamental (run K of doc/load_line.md) | 4.15 V and 3.85 V (extracted) |
| 2 | the same network with the first-cut cells, schematic transient only | drain peak 4.20 V at ff_hot and 2.2 GHz, against 4.56 V with the wider cascode |
| 3 | first-cut cells and network, vcas 0.72 x VDDH | 4.60 V and 4.07 V (extracted) |
| 4 | first-cut cells, vcas 0.72 x VDDH, the network of attempt 1 with Cd 4.56 pF and the 800 um tertiary switch (this revision) | 3.80 V and 3.46 V (extracted) |

## Outcome

Attempt 4 is the design. It meets the row at 85 C and misses it by 0.17 V at -40 C, where the cells are strongest. With band_sel matching the carrier the cascode peaks at 3.66 V (1.7 GHz, closed state); the 3.80 V comes from 1.7 GHz with the switch open, which the row covers because a wrong band_sel must not break a device. The band bench gives 1.71 dB with this network against 1.44 dB with the first one, and the band row was open with both. A drain peak of about 4.5 V or less, with the switch drain near 0.9 V, is what the row needs.

## With the switched trap

The trap network replaces the fixed drain tank, and the stress bench now runs every condition in the band table's state: a step from code 0 to 255 at 1.7, 2.2, 2.7 and 2.31 GHz and at the worst harmonic carrier (1.9 GHz), a band change at full code through the encoder's sequence at 2.3 GHz, and code 128. Three network candidates were run in transient (doc/notes/network-trap.md gives their values, AC figures and waveforms):

| Attempt | Network | Band at tt | Cascode at ff, -40 C, serving state | ss_hot at 2.2 GHz, band_sel 1 |
|---|---|---|---|---|
| 5 | review trial values with the trap | 0.45 dB | 3.96 V (2.7 GHz, first cycle), open trap switch 4.04 V | 16.56 dBm |
| 6 | search over 1f to 7f with the wrong state weighted (adopted) | 0.56 dB | 3.93 V (2.7 GHz, first cycle), open trap switch 3.49 V | 16.28 dBm |
| 7 | attempt 5 with a 1.70 pF node capacitor | 0.49 dB | 3.71 V at 2.2 GHz, other points not run | 16.53 dBm |

Those figures come from transients of the channel with the first stress bench. In the CI run of f002253 the present stress bench gives the adopted network 4.008 V at ff and -40 C, on the cascode of LSB cell b0 after the step at 2.31 GHz with band_sel 0 (3.958 V at 2.7 GHz, 3.899 V at 2.2 GHz with band_sel 1), and 3.615 V at 85 C, within the row, with the cell array and both switches extracted. The trap closes the band and the third harmonic, but at ff and -40 C the cells bottom the drains, the even harmonics (common mode, which the differential trap does not touch) add 0.2 to 0.4 V, and the step from code 0 to 255 adds 0.25 to 0.45 V in the first cycle after it. The row needs the steady drain under about 4.45 V there, or a higher cascode source at equal drive, which the narrower cascode with a 3-finger replica of the review's trial gave at the cost of 1 dB at ss_hot. The row stays open.
