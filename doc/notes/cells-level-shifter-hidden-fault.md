# Level shifter buffers hid a wrong latch

The level shifter drives the switch gate (out) and the bias resistors (outb) through hv inverters on VDDH, one on each latch node. With the gates of the cross-coupled pMOS swapped (the planted fault), a start-up figure taken from the switch gate alone still passed.

## Cause

With swapped gates, both pMOS are diode-connected. The shifter still switches as a ratioed stage, and its high node stops about a threshold short of VDDH (1.35 V with VDDH at 1.8 V at tt). That level is enough to switch the next inverter, which restores a full-swing gate, so the switch gate reaches its rail as it does behind a good latch.

An earlier revision removed the buffer on out so that the fault would show on the gate. The 800 um switch gate (about 1.2 pF) then hung on a 2 um latch pMOS and was pulled out of its band for about 20 ns at ss_hot while the Ct nodes moved. A design must not be weakened to catch a fault, so the buffer is back.

## Fix

The startup bench requires both latch nodes (x1.q and x1.qb), as well as the switch gate, within 10% of VDDH of the rails that band_sel commands. settle_ns keeps its meaning: the time from both supplies being up until the worst of the three nodes stays in its band. A latch that never settles gives about 290 ns, because the error is forced negative in the last nanosecond of the 600 ns run. Every measure of the deck starts at -1, and the deck exits with an error when one of them has failed.

The out buffer (MO2 16u, MO1 8u) takes qb and matches the outb buffer, which takes q, so both latch nodes carry the same load. The latch keeps its sizes. A transient of the shifter schematic alone with 1.2 pF on out, at sf_cold with VDDH 2.2 V, flips with 4.5u pull-downs and not with 4u, so the 16u pull-downs keep a margin of 3.5.

The figures below come from `signoff sim signoff/brovane.toml startup` with the tertiary switch extracted and the cascode bias from its schematic, over every supply pair of the row (VDDH 1.8 and 2.2 V, VDDL 1.08 and 1.32 V).

| Case | Corners | settle_ns |
|---|---|---|
| Good latch | tt, ss_hot, ss_cold, ff_hot, sf_cold | 2.36 to 3.81 (worst at ss_hot, 1.8 V and 1.08 V) |
| Swapped pMOS gates | tt, ff_hot | 289.96 to 290.02 (never settles) |

Under the fault at tt (1.8 V, 1.08 V) the switch gate reaches 1.800 V with band_sel = 1, while the high latch node is still at 1.35 V at the end of the run, so the figure fails on the latch nodes alone.
