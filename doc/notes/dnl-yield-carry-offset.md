# Carry DNL offset behind the yield

`make yield` (40 seeds of the dnl bench at ss_cold on the extracted array, doc/yield.csv) passed 38 seeds. Seed 10 read 0.591 LSB at the carry to code 240 and seed 31 read 0.574 LSB at the carry to code 32. The dnl row itself, two seeds, is met (0.397 and 0.393 LSB).

## Cause

Every carry reads negative on average: over the 600 carries of the run the mean is -0.25 LSB and the spread 0.10 LSB. Mismatch alone centres on zero, so the offset is systematic, and the worst of 15 carries lands near the mean plus two spreads, 0.45 LSB, with a tail past 0.5 LSB. The channel bench's LSB weights explain it. Against the first MSB cell, the LSB cells deliver 1.019, 2.040, 4.097 and 8.116 LSB at ss_cold (1.009 to 8.081 at tt), so the fifteen LSBs that switch off at a carry add up to 15.27 LSB, and the carry step is 0.73 LSB instead of 1. The cells with fewer fingers carry slightly more current a finger. Where that comes from (the MSB segments' shared source and drain wiring is one candidate) was not traced in the waveforms.

## Fix

None in this revision; the yield is recorded with its failures. Trimming the binary cells by about 1.5% (narrower LSB fingers, or a matching series resistance in their source strap) would centre the carries; with the mean offset removed, the worst seed of this run would read about 0.35 LSB. That changes the drawn array, its LVS and every extracted figure, so it waits for the next array revision.
