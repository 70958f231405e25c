# Stress probes lost in the extracted views

The stress bench probes every segment's switch drain (the cascode source) and the level shifter's inner nodes. In the flat extracted netlists these nets had position names (net_n64_18_n12_97), and the level shifter's nodes became x1_qb and x1_inb, so the bench could not find them.

## Fix

layout/cell_array.tcl labels each segment's switch drain on Metal1 in the top cell with its schematic path (xm3_xp1_mid for segment 1 of MSB cell 3 in the p half), and the stress bench probes xdut.xarr.xm3_xp1_mid. A check over the extraction found all 130 labelled nets on the lv device with the expected gate line. The level shifter's probes use the flat names.
