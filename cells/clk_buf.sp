* clk_buf: slicer clock buffer, ck to complementary ck_s and ckb_s

.subckt clk_buf ck ck_s ckb_s vdd vss
.param ajf=9.2e-16 pjf=6.8e-8

* true path, two stages to ck_s
Ntrue1_n true1 ck vss vss nmos_lvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf} $ 3 fins: FO4 into the output stage and the dummy
Ntrue1_p true1 ck vdd vdd pmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf} $ 4 fins: 4:3 puts the trip point at vdd/2
Ntrue2_n ck_s true1 vss vss nmos_lvt l=20n nfin=9 adej={9*ajf} asej={9*ajf} pdej={9*pjf} psej={9*pjf} $ 9 fins: 10 ps fall at ss into 4.6 fF and wire
Ntrue2_p ck_s true1 vdd vdd pmos_lvt l=20n nfin=13 adej={13*ajf} asej={13*ajf} pdej={13*pjf} psej={13*pjf} $ 13 fins: rise matched to fall so ck_s keeps its duty cycle

* path balance: the two-stage path is slowed to the three-stage one
Ndummy_n spare true1 vss vss nmos_lvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf} $ 3 fins: gate load that tracks the process
Ndummy_p spare true1 vdd vdd pmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf} $ 4 fins: same ratio as the first stage
* the trim cap grows with cscale and the gate load does not, so together they hold the skew flat from ss to ff
* 0.2 fF: puts the rises of ck_s and ckb_s half a period apart under slicer load, ss and ff split evenly
Ctrim true1 vss {0.2f*cscale}

* complement path, three stages to ckb_s
Ncomp1_n comp1 ck vss vss nmos_lvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf} $ 3 fins: same input stage as the true path
Ncomp1_p comp1 ck vdd vdd pmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf} $ 4 fins: same trip point
Ncomp2_n comp2 comp1 vss vss nmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf} $ 4 fins: 11 in all, FO2 into the output stage
Ncomp2_p comp2 comp1 vdd vdd pmos_lvt l=20n nfin=7 adej={7*ajf} asej={7*ajf} pdej={7*pjf} psej={7*pjf} $ 7 fins: strong rise cancels the skew of the odd stage
Ncomp3_n ckb_s comp2 vss vss nmos_lvt l=20n nfin=9 adej={9*ajf} asej={9*ajf} pdej={9*pjf} psej={9*pjf} $ 9 fins: same output stage as ck_s
Ncomp3_p ckb_s comp2 vdd vdd pmos_lvt l=20n nfin=13 adej={13*ajf} asej={13*ajf} pdej={13*pjf} psej={13*pjf} $ 13 fins: same output stage as ck_s

* wire load
Cw_true1 true1 vss {0.15f*wire}
Cw_spare spare vss {0.15f*wire}
Cw_comp1 comp1 vss {0.15f*wire}
Cw_comp2 comp2 vss {0.15f*wire}
.ends clk_buf
