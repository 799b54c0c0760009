# ----------------------------------------------------------------------------
# post_cts.tcl  port budgets and timing repair on the built tree
# ----------------------------------------------------------------------------
# The constraints are read again now that the tree is built, so that port
# delays count from the mean clock arrival at the registers.
set ::clock_tree_built 1
source $::env(DESIGN_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
