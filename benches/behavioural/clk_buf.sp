* clk_buf, behavioural stand-in
.subckt clk_buf ck ck_s ckb_s vdd vss
ain [ck] [k] bhv_in
ainv k kb bhv_inv
aout [k kb] [ck_s ckb_s] bhv_out
.ends clk_buf
