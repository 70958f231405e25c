# Brovane encoder timing repair after the tree

# Re-read the SDC against the built tree
set ::clock_tree_built 1
source $::env(ENCODER_SDC)

# Repair setup and hold at both corners
repair_timing_helper
detailed_placement
