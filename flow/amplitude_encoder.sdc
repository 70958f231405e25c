# Brovane amplitude encoder constraints

source /opt/signoff/sdc.tcl

# Clock at 250 MHz
create_clock -name clk -period 4.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive the ports like neighbouring logic
set inputs [get_ports {rst_n code[*]}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs

# Load each enable with two cell drivers
# Each enable reaches the gates of one cell_driver on each half (29 um of lv gate
# apiece) and the route across the array, about 100 fF in all.
set_load 0.1 $outputs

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
