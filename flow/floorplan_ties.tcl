# Tie cells shared by up to 16 loads

# The stock step gives every tied pin its own cell, and the set pins of the 1,694 flip-flops with an
# asynchronous reset made as many TIEHI cells. SKIP_REPAIR_TIE_FANOUT turns that step off.
foreach {variable} {TIELO_CELL_AND_PORT TIEHI_CELL_AND_PORT} {
  lassign $::env($variable) cell port
  set library [get_name [get_property [lindex [get_lib_cell $cell] 0] library]]
  repair_tie_fanout -separation $::env(TIE_SEPARATION) -max_fanout 16 $library/$cell/$port
}
