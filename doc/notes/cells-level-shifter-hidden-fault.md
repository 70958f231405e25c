# Level shifter buffers hid a wrong latch

The first level shifter drove out and outb through inverters on VDDH. With the gates of the cross-coupled pMOS swapped, the start-up bench still passed (settle_ns about 3 ns).

## Cause

With swapped gates, both pMOS are diode-connected. The shifter still switches as a ratioed stage, and its high level of about VDDH - 0.6 V is enough to switch the next inverter, which restores a full-swing out. The switch gate therefore reached its rail as in a good latch.

## Fix

out is now the latch node itself, so MP2 (2u/0.45u) charges the switch gate directly. The pull-downs were widened to 16u so that they still win against the stronger pMOS at sf_cold with VDDH 2.2 V (at 4u the latch no longer flips). outb keeps its buffer, since it drives the two 1 kohm bias resistors.

| Case | settle_ns |
|---|---|
| Good latch, every corner and supply pair | 17 to 33 |
| Swapped pMOS gates, tt and ff_hot, every supply pair | 690 (the gate never comes within 10% of VDDH) |

The slowest good case is VDDH first with band_sel = 1 at ss_hot. The gate is pulled back out of the band for about 20 ns while the Ct nodes fall through the bias resistors, because MP2 is small against the coupling of the 400u switch.
