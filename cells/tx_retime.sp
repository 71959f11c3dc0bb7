* tx_retime: 8:4 retimer of the transmit serialiser

* transmission-gate latch, transparent while en is high
.subckt tx_retime_pass d y en enb vdd vss
.param ajf=9.2e-16 pjf=6.8e-8
* 1 fin: the input is driven, the load is one gate pair
Nn y en d vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Np y enb d vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
.ends tx_retime_pass

* clocked-inverter latch, transparent while en is high
.subckt tx_retime_latch d y en enb vdd vss
.param ajf=9.2e-16 pjf=6.8e-8
* 1 fin: at least 2 UI to settle into one gate pair
Npd p d vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Npe y enb p vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nne y en n vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nnd n d vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Cw_p p vss {0.15f*wire}
Cw_n n vss {0.15f*wire}
.ends tx_retime_latch

* clocked-inverter latch, transparent while slow and fast are both high
.subckt tx_retime_gate d y slow slowb fast fastb vdd vss
.param ajf=9.2e-16 pjf=6.8e-8
* the slow clock sits next to the output, so the fast clock never kicks a held node
* 1 fin: 2 UI to settle into one gate pair
Npd p1 d vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Npf p2 fastb p1 vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nps y slowb p2 vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nns y slow n2 vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nnf n2 fast n1 vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nnd n1 d vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Cw_p1 p1 vss {0.15f*wire}
Cw_p2 p2 vss {0.15f*wire}
Cw_n1 n1 vss {0.15f*wire}
Cw_n2 n2 vss {0.15f*wire}
.ends tx_retime_gate

* 2:1 latch, in which a drives y while en and sel are high and b while en is high and sel is low
.subckt tx_retime_pick a b y en enb sel selb vdd vss
.param ajf=9.2e-16 pjf=6.8e-8
* the clock pair sits next to the output, so a closed latch shares no charge with the branches
* 1 fin: 2 UI to settle into one gate pair
Npe y enb p vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nne y en n vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Npas p selb pa vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Npad pa a vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nnas n sel na vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nnad na a vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Npbs p sel pb vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Npbd pb b vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nnbs n selb nb vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nnbd nb b vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Cw_p p vss {0.15f*wire}
Cw_n n vss {0.15f*wire}
Cw_pa pa vss {0.15f*wire}
Cw_na na vss {0.15f*wire}
Cw_pb pb vss {0.15f*wire}
Cw_nb nb vss {0.15f*wire}
.ends tx_retime_pick

.subckt tx_retime d0 d1 d2 d3 d4 d5 d6 d7 ck1p5 ck1p5b ck0 ck90 ck180 ck270 q0 q1 q2 q3 vdd vss
.param ajf=9.2e-16 pjf=6.8e-8

* capture, closing on ck1p5 rising
xa0 d0 a0 ck1p5b ck1p5 vdd vss tx_retime_pass
xa1 d1 a1 ck1p5b ck1p5 vdd vss tx_retime_pass
xa2 d2 a2 ck1p5b ck1p5 vdd vss tx_retime_pass
xa3 d3 a3 ck1p5b ck1p5 vdd vss tx_retime_pass
* the second half passes to a ck1p5-high latch next, which a pass gate would race at ck1p5 falling
xm4 d4 m4 ck1p5b ck1p5 vdd vss tx_retime_latch
xm5 d5 m5 ck1p5b ck1p5 vdd vss tx_retime_latch
xm6 d6 m6 ck1p5b ck1p5 vdd vss tx_retime_latch
xm7 d7 m7 ck1p5b ck1p5 vdd vss tx_retime_latch

* hold d4 to d7 past ck1p5 falling
xs4 m4 s4 ck1p5 ck1p5b vdd vss tx_retime_latch
xs5 m5 s5 ck1p5 ck1p5b vdd vss tx_retime_latch
xs6 m6 s6 ck1p5 ck1p5b vdd vss tx_retime_latch
xs7 m7 s7 ck1p5 ck1p5b vdd vss tx_retime_latch

* hold d6 and d7 past the next capture
xy6 s6 y6 ck1p5b ck1p5 vdd vss tx_retime_latch
xy7 s7 y7 ck1p5b ck1p5 vdd vss tx_retime_latch

* hold d2 and d3 from 3 to 9 UI, loaded while ck1p5 and ck90 are high
xb2 a2 b2 ck1p5 ck1p5b ck90 ck270 vdd vss tx_retime_gate
xb3 a3 b3 ck1p5 ck1p5b ck90 ck270 vdd vss tx_retime_gate

* lanes 0 and 1: 2:1 master, then a slave that closes as the lane's window opens at tx_mux4
xx0 a0 s4 x0 ck0 ck180 ck1p5 ck1p5b vdd vss tx_retime_pick
xq0 x0 q0 ck180 ck0 vdd vss tx_retime_latch
xx1 a1 s5 x1 ck90 ck270 ck1p5 ck1p5b vdd vss tx_retime_pick
xq1 x1 q1 ck270 ck90 vdd vss tx_retime_latch

* lanes 2 and 3: one 2:1 latch each, closing as the lane's window opens at tx_mux4
xq2 b2 y6 q2 ck0 ck180 ck1p5b ck1p5 vdd vss tx_retime_pick
xq3 b3 y7 q3 ck90 ck270 ck1p5b ck1p5 vdd vss tx_retime_pick

Cw_a0 a0 vss {0.15f*wire}
Cw_a1 a1 vss {0.15f*wire}
Cw_a2 a2 vss {0.15f*wire}
Cw_a3 a3 vss {0.15f*wire}
Cw_m4 m4 vss {0.15f*wire}
Cw_m5 m5 vss {0.15f*wire}
Cw_m6 m6 vss {0.15f*wire}
Cw_m7 m7 vss {0.15f*wire}
Cw_s4 s4 vss {0.15f*wire}
Cw_s5 s5 vss {0.15f*wire}
Cw_s6 s6 vss {0.15f*wire}
Cw_s7 s7 vss {0.15f*wire}
Cw_y6 y6 vss {0.15f*wire}
Cw_y7 y7 vss {0.15f*wire}
Cw_b2 b2 vss {0.15f*wire}
Cw_b3 b3 vss {0.15f*wire}
Cw_x0 x0 vss {0.15f*wire}
Cw_x1 x1 vss {0.15f*wire}
.ends tx_retime
