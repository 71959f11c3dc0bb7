# Constraints again on the built tree, then hold repair in place of the stock repair

# Port budgets follow the tree, so the constraints are read again now that it is built. SDC_FILE is no longer
# set at this step, so the file is named through DQ_FLOW_DIR.
set ::clock_tree_built 1
source [file join $::env(DQ_FLOW_DIR) constraint.sdc]

# The stock repair spent its minutes on the word and RX clocks' deepest paths, which sizing cannot bring near
# their periods, so only hold is repaired here. It may cost setup, because a hold miss fails at every clock rate.
repair_timing -hold -hold_margin $::env(HOLD_SLACK_MARGIN) -allow_setup_violations -verbose

detailed_placement
check_placement -verbose
