* clk_div, behavioural stand-in: toggle pair on ck, its copy retimed on ckb
.subckt clk_div ck ckb ck3_0 ck1p5_0 ck3_1 ck1p5_1 vdd vss
ain [ck ckb] [k kb] bhv_in
ahalf halfb k null null half halfb bhv_dff
aquarter quarterb half null null quarter quarterb bhv_dff
aretimed_half half kb null null copy3 copy3b bhv_dff
aretimed_quarter quarter copy3b null null copy15 null bhv_dff
aout [copy3 copy15 halfb quarterb] [ck3_0 ck1p5_0 ck3_1 ck1p5_1] bhv_out
.ends clk_div
