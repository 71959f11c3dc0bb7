* rx_deser: 1:4 deserialiser of one slicer output on the divided clocks

.subckt rx_deser q ck3 ck1p5 d0 d1 d2 d3 vdd vss
.param ajf=9.2e-16 pjf=6.8e-8

* local clock complements
Nck3_inv_p ck3_inv ck3 vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: 6 ps at ss, keeps the phase overlap short
Nck3_inv_n ck3_inv ck3 vss vss nmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: same
Nck1p5_inv_p ck1p5_inv ck1p5 vdd vdd pmos_lvt l=20n nfin=5 adej={5*ajf} asej={5*ajf} pdej={5*pjf} psej={5*pjf} $ 5 fins: 6 ps at ss into ten gates
Nck1p5_inv_n ck1p5_inv ck1p5 vss vss nmos_lvt l=20n nfin=5 adej={5*ajf} asej={5*ajf} pdej={5*pjf} psej={5*pjf} $ 5 fins: same

* q complement, the only load on the slicer
Nq_inv_p q_inv q vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: charges two sampling nodes at a time
Nq_inv_n q_inv q vss vss nmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: same

* odd flop: samples q where ck3 rises, holds it for two decisions
Nodd_master_n q_inv ck3_inv odd_master vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nodd_master_p q_inv ck3 odd_master vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nodd_master_inv_p odd_master_inv odd_master vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nodd_master_inv_n odd_master_inv odd_master vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nodd_slave_n odd_master_inv ck3 odd_slave vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nodd_slave_p odd_master_inv ck3_inv odd_slave vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nodd_p odd odd_slave vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum, drives two gates
Nodd_n odd odd_slave vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum, drives two gates

* d3: latest decision, sampled where ck1p5 rises
Nd3_master_n q_inv ck1p5_inv d3_master vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nd3_master_p q_inv ck1p5 d3_master vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nd3_master_inv_p d3_master_inv d3_master vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: drives d3 through the output gate
Nd3_master_inv_n d3_master_inv d3_master vss vss nmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: same
Nd3_n d3_master_inv ck1p5 d3 vss nmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: as wide as its driver
Nd3_p d3_master_inv ck1p5_inv d3 vdd pmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: same

* d2: odd decision taken from the odd flop where ck1p5 rises
Nd2_master_n odd ck1p5_inv d2_master vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nd2_master_p odd ck1p5 d2_master vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nd2_master_inv_p d2_master_inv d2_master vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: drives d2 through the output gate
Nd2_master_inv_n d2_master_inv d2_master vss vss nmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: same
Nd2_n d2_master_inv ck1p5 d2 vss nmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: as wide as its driver
Nd2_p d2_master_inv ck1p5_inv d2 vdd pmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: same

* d1: sampled where ck1p5 falls, held over the low phase, released where ck1p5 rises
Nd1_sample_n q_inv ck1p5 d1_sample vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nd1_sample_p q_inv ck1p5_inv d1_sample vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nd1_sample_inv_p d1_sample_inv d1_sample vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nd1_sample_inv_n d1_sample_inv d1_sample vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nd1_hold_n d1_sample_inv ck1p5_inv d1_hold vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nd1_hold_p d1_sample_inv ck1p5 d1_hold vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nd1_hold_inv_p d1_hold_inv d1_hold vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nd1_hold_inv_n d1_hold_inv d1_hold vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nd1_drive_p d1_drive d1_hold_inv vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: drives d1 through the output gate
Nd1_drive_n d1_drive d1_hold_inv vss vss nmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: same
Nd1_n d1_drive ck1p5 d1 vss nmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: as wide as its driver
Nd1_p d1_drive ck1p5_inv d1 vdd pmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: same

* d0: earliest decision, taken from the odd flop where ck1p5 falls
Nd0_sample_n odd ck1p5 d0_sample vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nd0_sample_p odd ck1p5_inv d0_sample vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nd0_sample_inv_p d0_sample_inv d0_sample vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nd0_sample_inv_n d0_sample_inv d0_sample vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nd0_hold_n d0_sample_inv ck1p5_inv d0_hold vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nd0_hold_p d0_sample_inv ck1p5 d0_hold vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nd0_hold_inv_p d0_hold_inv d0_hold vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nd0_hold_inv_n d0_hold_inv d0_hold vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nd0_drive_p d0_drive d0_hold_inv vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: drives d0 through the output gate
Nd0_drive_n d0_drive d0_hold_inv vss vss nmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: same
Nd0_n d0_drive ck1p5 d0 vss nmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: as wide as its driver
Nd0_p d0_drive ck1p5_inv d0 vdd pmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: same

* wire loads
Cw_ck3_inv ck3_inv vss {0.15f*wire}
Cw_ck1p5_inv ck1p5_inv vss {0.15f*wire}
Cw_q_inv q_inv vss {0.15f*wire}
Cw_odd_master odd_master vss {0.15f*wire}
Cw_odd_master_inv odd_master_inv vss {0.15f*wire}
Cw_odd_slave odd_slave vss {0.15f*wire}
Cw_odd odd vss {0.15f*wire}
Cw_d3_master d3_master vss {0.15f*wire}
Cw_d3_master_inv d3_master_inv vss {0.15f*wire}
Cw_d2_master d2_master vss {0.15f*wire}
Cw_d2_master_inv d2_master_inv vss {0.15f*wire}
Cw_d1_sample d1_sample vss {0.15f*wire}
Cw_d1_sample_inv d1_sample_inv vss {0.15f*wire}
Cw_d1_hold d1_hold vss {0.15f*wire}
Cw_d1_hold_inv d1_hold_inv vss {0.15f*wire}
Cw_d1_drive d1_drive vss {0.15f*wire}
Cw_d0_sample d0_sample vss {0.15f*wire}
Cw_d0_sample_inv d0_sample_inv vss {0.15f*wire}
Cw_d0_hold d0_hold vss {0.15f*wire}
Cw_d0_hold_inv d0_hold_inv vss {0.15f*wire}
Cw_d0_drive d0_drive vss {0.15f*wire}
.ends rx_deser
