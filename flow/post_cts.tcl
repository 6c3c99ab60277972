# ------------------------------------------------------------------------------
# post_cts.tcl  port budgets and repair after the clock tree
# ------------------------------------------------------------------------------
# SDC_FILE is gone by this stage, so the constraint comes in under its own
# name. Sourcing it again moves the port budgets onto the built tree.
set ::clock_tree_built 1
source $::env(ROTATOR_SDC)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
