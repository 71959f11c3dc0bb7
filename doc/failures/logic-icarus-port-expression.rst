Comparison in a port connection read as 0 in Icarus
===================================================

dq_top connected the PRBS source's run input as ``.run(pin_mode == TX_PRBS)``. Icarus 13 held that input at
0 while the mode was PRBS, so every pin sent level 0 and the joint search found no eye. Verilator and Yosys
read the same code correctly. Each port now takes a named signal, and the selected pin's codes are also
assigned to signals before they reach the engines.
