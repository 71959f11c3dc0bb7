* tx_mux4, behavioural stand-in
.subckt tx_mux4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 out vdd vss
ain [d0 d1 d2 d3 ck0 ck90 ck180 ck270] [e0 e1 e2 e3 k0 k90 k180 k270] bhv_in
ai0 k0 n0 bhv_inv
ai90 k90 n90 bhv_inv
ai180 k180 n180 bhv_inv
ai270 k270 n270 bhv_inv
aw0 [e0 k0 n90] w0 bhv_and
aw1 [e1 k90 n180] w1 bhv_and
aw2 [e2 k180 n270] w2 bhv_and
aw3 [e3 k270 n0] w3 bhv_and
aor [w0 w1 w2 w3] o bhv_or
aout [o] [out] bhv_out
.ends tx_mux4
