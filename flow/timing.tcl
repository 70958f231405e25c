# Brovane encoder timing at one corner

# Load the routed design at this corner alone
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]

# Derate by 5% whatever the SDC holds
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Write the worst path of every group
set prefix $::env(TIMING_REPORTS)
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4 > $prefix.setup.rpt
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4 > $prefix.hold.rpt

# Log the checks behind them
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
