# beryl_logic after clock-tree synthesis (POST_CTS_TCL of flow/config.mk, with SKIP_CTS_REPAIR_TIMING):
# the SDC again with the tree built, so that the clocks are propagated and the port budgets count from
# the tree, then the stock timing repair (both corners, with HOLD_SLACK_MARGIN) and detailed placement.
set ::clock_tree_built 1
source $::env(BERYL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
