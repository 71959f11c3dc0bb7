* slicer, behavioural stand-in: ideal comparator sampled on clk rising
.subckt slicer in ref clk cal t0 t1 t2 t3 t4 t5 q vdd vss
bdiff diff vss v = {vdd}/2 + {vdd}/2*tanh(1000*(v(in) - v(ref)))
ain [diff clk] [dd k] bhv_in
aff dd k null null r null bhv_dff
aout [r] [q] bhv_out
.ends slicer
