# Timing repair after the clock tree

# Read the port delays again, now against the built tree's mean arrival.
set ::clock_tree_built 1
source $::env(MARCH_C_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
