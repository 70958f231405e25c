# Cell driver stack node at a code step down

The stress bench's band change takes every cell from full code to code 0 at once. In that run the lv peak rose to 1.336 V at ff_hot and 85 C and 1.410 V at -40 C, across MP3 (Vds) of the cell driver of LSB b0 on the n half, against 1.299 V in every steady run. Earlier stress benches stepped the code only upward, so no run had shown it.

## Cause

A transient of the same run at ff_hot and 85 C (2.3 GHz, band_sel 1, code 255 from 3 cycles, enables low at 10 cycles) saved the driver's nodes. When the enable falls, en_n rises through the divided enable input and turns off the 160 um header MP2. The clock inverter's output nx was high at that moment, so MP3 was off as well and the stack node between them (gated) floated. The channel charge of the header then lifted gated from the rail (1.18 V) to 1.337 V, while MN2 held the output at 0 V, so MP3 saw 1.336 V from source to drain until nx fell and MP3 drained gated into the output.

## Fix

A 2 um sg13_lv nMOS (MN5) from gated to vss, gated by en_n, discharges the stack node as soon as the driver is disabled. The same transient then read 1.211 V at 85 C and 1.215 V at -40 C across MP3. A disabled driver now holds gated at 0 V, so MP2 sees the rail from source to drain (1.30 V at most), within the lv limit. MN5 is small against the header, so the crowbar current while en_n passes mid-rail lasts a few tens of picoseconds. The stress decks measure MN5 with the driver's other devices.
