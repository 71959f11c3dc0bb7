# Constraints again on the built tree, then the stock setup and hold repair

# Port budgets follow the tree, so the constraints are read again now that it is built. SDC_FILE is no longer
# set at this step, so the file is named through DQ_FLOW_DIR.
set ::clock_tree_built 1
source [file join $::env(DQ_FLOW_DIR) constraint.sdc]

repair_timing_helper

detailed_placement
check_placement -verbose
