# ------------------------------------------------------------------------------
# post_cts.tcl  Timing repair after the clock tree
# ------------------------------------------------------------------------------

# The SDC is read again so that the port delays follow the built tree.
# SDC_FILE is gone at this stage, so the path comes under its own name.
set ::clock_tree_built 1
source $::env(TS_TESTMODE_SDC)

repair_timing_helper
detailed_placement
