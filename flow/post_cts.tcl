# the sdc is read again on the built tree, so its port budgets count from the registers' clock arrival
set ::clock_tree_built 1
read_sdc $::env(ICEFIELD_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
