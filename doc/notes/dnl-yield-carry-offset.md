# Carry DNL offset behind the yield

`make yield` (40 seeds of the dnl bench at ss_cold on the extracted array, doc/yield.csv) passed 38 seeds. Seed 10 read 0.591 LSB at the carry to code 240 and seed 31 read 0.574 LSB at the carry to code 32. The dnl row itself, two seeds, is met (0.397 and 0.393 LSB).

## Cause

Every carry reads negative on average: over the 600 carries of the run the mean is -0.25 LSB and the spread 0.10 LSB. Mismatch alone centres on zero, so the offset is systematic, and the worst of 15 carries lands near the mean plus two spreads, 0.45 LSB, with a tail past 0.5 LSB. The channel bench's LSB weights explain it. Against the first MSB cell, the LSB cells deliver 1.019, 2.040, 4.097 and 8.116 LSB at ss_cold (1.009 to 8.081 at tt), so the fifteen LSBs that switch off at a carry add up to 15.27 LSB, and the carry step is 0.73 LSB instead of 1. The cells with fewer fingers carry slightly more current a finger. Where that comes from (the MSB segments' shared source and drain wiring is one candidate) was not traced in the waveforms.

## Cause found

Runs of the channel bench at tt printed the same offset with the schematic array (LSB cells of 1.010, 2.024, 4.046 and 8.061 LSB against the first MSB cell, 15.14 in all) as with the array extracted (15.23), so it comes from the cells, not the drawing. With every LSB dummy made 1.5 times wider in a schematic copy, the same run gave 0.987, 1.983, 3.980 and 7.973 LSB, so the excess follows the dummies. A dummy has every diffusion on vss and loads its driver with its plain gate capacitance. A real switch's drain falls while its gate rises, so its gate-drain overlap takes Miller charge, and a real finger loads the driver more than a dummy finger. An LSB driver, whose load is partly dummies, therefore switches faster, and its fingers conduct for longer each cycle. For the 4-finger segments the excess per finger is 1.76% times the dummy fraction of the load, and the 1- and 2-finger cells add their own small geometry offset.

## Fix

Interpolating between the two runs, each cell's excess falls to zero at 1.35 times its missing fingers for the 8- and 4-LSB cells and at about 1.29 and 1.21 times for the 2- and 1-LSB cells. The dummies are now 11, 16, 18 and 18 fingers (8, 4, 2 and 1-LSB cells), in the schematic and the drawn array. In the CI run of commit 916d17e the two seeds of the dnl row read 0.192 and 0.204 LSB, and their 15 carries average +0.099 and -0.100 LSB, so the mean over both seeds is under 0.001 LSB. The LSB weights at tt are 1.005, 2.010, 4.022 and 8.018 LSB. The 40-seed yield run above was made before this fix and was not repeated.
