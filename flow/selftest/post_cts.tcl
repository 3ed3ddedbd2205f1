# ==========================================================================
#  post_cts.tcl
#  Timing repair against the built clock tree
# ==========================================================================

# The port delays count from the registers' mean clock arrival, which is
# known only now, so the constraints are read again before repair.
set ::clock_tree_built 1
source $::env(SELFTEST_SDC)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
