# After the clock tree (POST_CTS_TCL, with SKIP_CTS_REPAIR_TIMING = 1): the SDC again with the tree built,
# so that the clock is propagated and the port budgets see its latency, then the timing repair (the
# flow's HOLD_SLACK_MARGIN at the fast corner) and legal placement.
set ::clock_tree_built 1
source $::env(JB_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement
