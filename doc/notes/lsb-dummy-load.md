# Every carry step short by about half an LSB

The dnl bench at ss_cold with two mismatch samples printed `dnl_max_lsb` of 0.62 and 0.67. Every one of the 15 carries was low by 0.4 to 0.67 LSB, so the fault was systematic, not mismatch: the LSB cells together gave about 15.6 fingers' worth of output against 16 for an MSB cell.

## Cause

The dummy gates that make up each LSB driver's load to 16 fingers were still drawn at the first-cut finger width of 1.5 um after the unit finger grew to 4.2 um. The LSB drivers were lightly loaded, which is expected to raise their local rails and sharpen their edges, so that their fingers are driven harder than those of the MSB cells. The rail levels themselves were not probed. Correcting the load removed the offset (see Fix). A DC probe showed the same current a finger for nf = 1, 2 and 4, which ruled out the cells themselves.

## Fix

The dummy gates in `spice/cell_array.spice` are now 4.2 um a finger (33.6, 50.4, 58.8 and 63 um for the LSB cells of 8, 4, 2 and 1 fingers), so every driver sees the load of 16 real fingers. The dnl bench at ss_cold then printed 0.196 and 0.231 LSB for the two seeds.
