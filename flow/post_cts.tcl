# port delays now count from the mean clock arrival at the registers
set ::clock_tree_built 1
source $::env(COUNTER_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
