# LSB wiring drawn apart from the schematic

The layout script drew each LSB cell on a fixed gate port (the four-finger cell on g16, the two-finger cell on g17), while spice/cell_array.spice names the cell of each port. A slip that swaps two LSB cells in the netlist then shows up only as an LVS mismatch of the array, and the channel, which simulates the extracted array, keeps running the old wiring, so no figure of the channel or the model moves with the netlist.

## Fix

layout/cell_array.tcl reads the cell_array subcircuit of spice/cell_array.spice and takes each LSB cell's gate port and instance name from it (the slots themselves are drawn by size). The drawn array and the schematic now keep one wiring. The extraction of the present netlist is unchanged, line for line. With the LSB2 and LSB4 cells swapped in the netlist, LVS of the array still matches and the channel's model table carries the swap, which the lsb_weights row catches (tests/faults/lsb2_lsb4_swapped.patch).
