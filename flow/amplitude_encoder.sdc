# Brovane amplitude encoder constraints

source /opt/signoff/sdc.tcl

# Clock at 250 MHz
create_clock -name clk -period 4.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive the ports like neighbouring logic
set inputs [get_ports {rst_n code[*] band_request}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs

# Load the enables from the channel netlist
# Each enable drives the input divider of one cell_driver on each half, 28.2 fF
# apiece over a full VDDL edge (tt, Miller charge included), its cap_cmim to vcas
# and about 40 fF of route (230 um across the 179-um array at the flow's
# 0.17 fF/um). An MSB enable comes to 56.4 + 101.2 + 40 = 197.6 fF. The LSB
# capacitors are 6.6, 13.0, 25.6 and 50.9 fF, area and edge at the typical MIM.
set_load 0.198 [get_ports {en_t[*]}]
set_load 0.103 [get_ports {en_b[0]}]
set_load 0.109 [get_ports {en_b[1]}]
set_load 0.122 [get_ports {en_b[2]}]
set_load 0.147 [get_ports {en_b[3]}]

# Load band_sel with both switches
# It drives the level_shifter input of the tertiary and of the trap switch,
# 42.5 fF apiece over a full edge at tt, and an estimated 300 um of route
# (52 fF), 137 fF in all.
set_load 0.137 [get_ports band_sel]

# Keep the enable edges sharp
# A slow edge holds the cell drivers' gates mid-rail for part of a carrier cycle.
# The limit is set on the design, because the resizer leaves a port buffer
# undersized when only the port carries it.
set_max_transition 0.25 [current_design]

# Budget the inputs
# The code and rst_n come from registers on clk: up to 1.2 ns for their
# clock-to-output and route, and at least 0.2 ns.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 1.2 $inputs
set_input_delay {*}$outside -min 0.2 $inputs

# Budget the outputs
# The cell drivers gate the carrier with the enables and hold no register, so all
# enables must settle within the first half of the 4 ns code slot.
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# Derate by 5%
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
