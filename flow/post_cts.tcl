# Timing repair after the clock tree, with port delays against its mean arrival
set ::clock_tree_built 1
source $::env(CAL_SAR_SDC)

repair_timing_helper

detailed_placement
check_placement -verbose
