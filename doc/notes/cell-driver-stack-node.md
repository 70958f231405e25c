# Cell driver stack node at a code step down

The stress bench's band change takes every cell from full code to code 0 at once. In that run the lv peak rose to 1.336 V at ff_hot and 85 C and 1.410 V at -40 C, across MP3 (Vds) of the cell driver of LSB b0 on the n half, against 1.299 V in every steady run. Earlier stress benches stepped the code only upward, so no run had shown it.

## Cause

A transient of the same run at ff_hot and 85 C (2.3 GHz, band_sel 1, code 255 from 3 cycles, enables low at 10 cycles) saved the driver's nodes. When the enable falls, en_n rises through the divided enable input and turns off the 160 um header MP2. The clock inverter's output nx was high at that moment, so MP3 was off as well and the stack node between them (gated) floated. The channel charge of the header then lifted gated from the rail (1.18 V) to 1.337 V, while MN2 held the output at 0 V, so MP3 saw 1.336 V from source to drain until nx fell and MP3 drained gated into the output.

## Fix

The stack node must neither float nor sit at a rail while the driver is disabled.

1. A 2 um nMOS from gated to vss, gated by en_n, removed the lift (1.211 V at 85 C and 1.215 V at -40 C across MP3 in the same transient). Held at vss, though, the node was kicked about 0.2 V below vss by nx through MP3's overlap capacitance, and MP2 then saw 1.485 V at -40 C and 1.512 V at 85 C in every run of the stress bench.
2. The same nMOS to the bleeder's mid point (about half the rail) removed the kick, but while en_n was still rising its gate drive above mid was too small, and the band change read 1.403 V at -40 C and 1.324 V at 85 C across MP3 (stress bench).
3. A 4 um sg13_lv pMOS (MP5) from gated to the bleeder's mid point, gated by en_div and with its body on the rail, is the fix. en_div falls before en_n rises, so MP5 is fully on while the header turns off, and it holds the node at mid in both directions for as long as the driver is disabled. When the driver is enabled, en_div sits at 0.95 of VDDL, within a few tens of millivolts of the rail, and MP5 is off. A transient of the band change (2.3 GHz, ff, 2.5 ns after the enables fall) read at most 1.2987 V at -40 C and 1.2926 V at 85 C over every device of the drivers of MSB cell 2 and LSB b0 on the n half, the figures of the steady runs. Both MP2 and MP3 see about half the rail while the driver is disabled.

The stress decks measure MP5 with the driver's other devices.
