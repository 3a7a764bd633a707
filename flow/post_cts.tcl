# ---------------------------------------------------------------------------
# post_cts.tcl    Timing repair against the built clock tree
# ---------------------------------------------------------------------------
# The constraints are read again once the tree exists, so that the port
# delays count from the registers' mean clock arrival.
set ::clock_tree_built 1
read_sdc $::env(FILTAMP_SDC)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
