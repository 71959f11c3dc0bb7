* strobe_dly, behavioural stand-in: a fixed delay of strobe_td (the code is ignored)
.subckt strobe_dly ck_in c0 c1 c2 c3 c4 c5 ck_out vdd vss
bin a vss v = v(ck_in, vss)
tdl a vss b vss z0=50 td={strobe_td}
rload b vss 50
bout ck_out vss v = v(b, vss)
.ends strobe_dly
