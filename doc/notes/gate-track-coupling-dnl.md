# Carry DNL from coupled gate tracks

With the drawn cell array extracted, the dnl bench gave 0.77 and 1.05 LSB at ss_cold on the two fixed seeds, against the specification's 0.5 LSB, with every carry between -0.41 and -0.77 LSB. The schematic gives 0.24 LSB on the same seed.

## Cause

The same fault showed on the wider-cascode design, and a long-dwell run of that extracted netlist (16 settling and 4 measured cycles a code, against 8 and 3 of the bench) gave the same pattern, -0.64 to -0.75 LSB on every carry but the first, so the dwell was not the cause. The extraction shows each gate line with 55 fF to the other gate lines and 8 fF to vss: the 38 gate tracks ran side by side on Metal3 at a 0.56 um pitch under the full row. The same seed of the first-cut design with every gate-to-gate capacitance moved to vss gave carries between +0.04 and -0.28 LSB, so the coupling between gate lines is the cause. The likely path is that a switching gate line kicks its disabled neighbours, which then conduct briefly, but the runs only show the sum.

## Fix

layout/cell_array.tcl runs a vss shield line on Metal3 between every two gate tracks, tied up to the vss plate at every column. The track pitch is 0.92 um with 0.2 um lines, which keeps the TopMetal1 vss plate over the channel under the 30 um slit limit. Each gate line now has 2 fF to the other gate lines and 67 to 69 fF to vss.
