* clk_div, behavioural stand-in
.subckt clk_div ck ck3 ck1p5 vdd vss
ain [ck] [k] bhv_in
at3 k3b k null null k3 k3b bhv_dff
at15 k15b k3 null null k15 k15b bhv_dff
aout [k3 k15] [ck3 ck1p5] bhv_out
.ends clk_div
