* zq: calibration front end, two driver replicas and a comparator with input and reference select

* pull-up leg, the driver leg's switch and resistor behind a predriver, so the code bit drives a gate only
.subckt zq_leg_up code node vdd vss fins=15 ohms=1540 predrive=1 ajf=9.2e-16 pjf=6.8e-8
Npre_n gate code vss vss nmos_lvt l=20n nfin={predrive} adej={predrive*ajf} asej={predrive*ajf} pdej={predrive*pjf} psej={predrive*pjf}
Npre_p gate code vdd vdd pmos_lvt l=20n nfin={predrive} adej={predrive*ajf} asej={predrive*ajf} pdej={predrive*pjf} psej={predrive*pjf}
Nsw drain gate vdd vdd pmos_slvt l=20n nfin={fins} adej={fins*ajf} asej={fins*ajf} pdej={fins*pjf} psej={fins*pjf}
Rs drain node {ohms*rscale}
Cw_gate gate vss {0.15f*wire}
Cw_drain drain vss {0.15f*wire}
.ends zq_leg_up

* pull-down leg, two inverters because the nmos switch is on high
.subckt zq_leg_down code node vdd vss fins=9 ohms=1450 first=1 predrive=1 ajf=9.2e-16 pjf=6.8e-8
Nfirst_n codeb code vss vss nmos_lvt l=20n nfin={first} adej={first*ajf} asej={first*ajf} pdej={first*pjf} psej={first*pjf}
Nfirst_p codeb code vdd vdd pmos_lvt l=20n nfin={first} adej={first*ajf} asej={first*ajf} pdej={first*pjf} psej={first*pjf}
Npre_n gate codeb vss vss nmos_lvt l=20n nfin={predrive} adej={predrive*ajf} asej={predrive*ajf} pdej={predrive*pjf} psej={predrive*pjf}
Npre_p gate codeb vdd vdd pmos_lvt l=20n nfin={predrive} adej={predrive*ajf} asej={predrive*ajf} pdej={predrive*pjf} psej={predrive*pjf}
Nsw drain gate vss vss nmos_slvt l=20n nfin={fins} adej={fins*ajf} asej={fins*ajf} pdej={fins*pjf} psej={fins*pjf}
Rs drain node {ohms*rscale}
Cw_codeb codeb vss {0.15f*wire}
Cw_gate gate vss {0.15f*wire}
Cw_drain drain vss {0.15f*wire}
.ends zq_leg_down

* one replica, bit 0 weight 1/4 and bit 7 weight 32
.subckt zq_replica u0 u1 u2 u3 u4 u5 u6 u7 d0 d1 d2 d3 d4 d5 d6 d7 node vdd vss

* fractional legs at the nearest fin count, with the resistor set for the weight's tt conductance
* (within 0.5 % from vdd/6 to vdd/2), because the switch takes another share than in a whole leg
xup0 u0 node vdd vss zq_leg_up fins=4 ohms=6285
xup1 u1 node vdd vss zq_leg_up fins=8 ohms=3135
xdown0 d0 node vdd vss zq_leg_down fins=2 ohms=5505
xdown1 d1 node vdd vss zq_leg_down fins=5 ohms=3015

* the driver's legs, 15 and 9 fins and 1540 and 1450 ohm per unit weight as in tx_leg
* the codes are static, so predrivers at a fan-out near 15 settle well inside a comparator cycle
xup2 u2 node vdd vss zq_leg_up fins=15 ohms=1540
xup3 u3 node vdd vss zq_leg_up fins=30 ohms=770 predrive=2
xup4 u4 node vdd vss zq_leg_up fins=60 ohms=385 predrive=4
xup5 u5 node vdd vss zq_leg_up fins=120 ohms=192.5 predrive=8
xup6 u6 node vdd vss zq_leg_up fins=240 ohms=96.25 predrive=16
xup7 u7 node vdd vss zq_leg_up fins=480 ohms=48.125 predrive=32
xdown2 d2 node vdd vss zq_leg_down fins=9 ohms=1450
xdown3 d3 node vdd vss zq_leg_down fins=18 ohms=725 predrive=2
xdown4 d4 node vdd vss zq_leg_down fins=36 ohms=362.5 predrive=3
xdown5 d5 node vdd vss zq_leg_down fins=72 ohms=181.25 predrive=5
xdown6 d6 node vdd vss zq_leg_down fins=144 ohms=90.625 first=2 predrive=10
xdown7 d7 node vdd vss zq_leg_down fins=288 ohms=45.3125 first=3 predrive=20
.ends zq_replica

.subckt zq pu_a0 pu_a1 pu_a2 pu_a3 pu_a4 pu_a5 pu_a6 pu_a7 pd_a0 pd_a1 pd_a2 pd_a3 pd_a4 pd_a5 pd_a6 pd_a7
+ pu_b0 pu_b1 pu_b2 pu_b3 pu_b4 pu_b5 pu_b6 pu_b7 pd_b0 pd_b1 pd_b2 pd_b3 pd_b4 pd_b5 pd_b6 pd_b7
+ in_sel ref_sel0 ref_sel1 clk cal t0 t1 t2 t3 t4 t5 cmp zq vdd vss cmp_vth_shift_p=0 cmp_vth_shift_n=0
.param ajf=9.2e-16 pjf=6.8e-8

* replicas
xa pu_a0 pu_a1 pu_a2 pu_a3 pu_a4 pu_a5 pu_a6 pu_a7 pd_a0 pd_a1 pd_a2 pd_a3 pd_a4 pd_a5 pd_a6 pd_a7 zq vdd vss zq_replica
xb pu_b0 pu_b1 pu_b2 pu_b3 pu_b4 pu_b5 pu_b6 pu_b7 pd_b0 pd_b1 pd_b2 pd_b3 pd_b4 pd_b5 pd_b6 pd_b7 node_b vdd vss zq_replica

* select complements
* 1 fin each: static selects that load only pass-gate gates
Nsel_in_n in_sel_b in_sel vss vss nmos_lvt l=20n nfin=1 adej={ajf} asej={ajf} pdej={pjf} psej={pjf}
Nsel_in_p in_sel_b in_sel vdd vdd pmos_lvt l=20n nfin=1 adej={ajf} asej={ajf} pdej={pjf} psej={pjf}
Nsel_r0_n ref_sel0_b ref_sel0 vss vss nmos_lvt l=20n nfin=1 adej={ajf} asej={ajf} pdej={pjf} psej={pjf}
Nsel_r0_p ref_sel0_b ref_sel0 vdd vdd pmos_lvt l=20n nfin=1 adej={ajf} asej={ajf} pdej={pjf} psej={pjf}
Nsel_r1_n ref_sel1_b ref_sel1 vss vss nmos_lvt l=20n nfin=1 adej={ajf} asej={ajf} pdej={pjf} psej={pjf}
Nsel_r1_p ref_sel1_b ref_sel1 vdd vdd pmos_lvt l=20n nfin=1 adej={ajf} asej={ajf} pdej={pjf} psej={pjf}

* input select, in_sel = 0 for the pad and 1 for node_b
* 4 fins each side: a gate of both kinds because the node can sit anywhere from vss to vdd, and about the
* resistance of the reference path, so the slicer's kickback sees the same source on both inputs
Npad_n zq in_sel_b input vss nmos_slvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf}
Npad_p zq in_sel input vdd pmos_slvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf}
Nnode_n node_b in_sel input vss nmos_slvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf}
Nnode_p node_b in_sel_b input vdd pmos_slvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf}

* reference string, taps at vdd/6, vdd/3 and vdd/2
* 1 kOhm units (82 uW at tt) give the taps a time constant of 0.3 ns at tt with their capacitors,
* so a tap recovers from one decision's kickback before the next
Rtop vdd tap3 {3k*rscale}
Rmid tap3 tap2 {1k*rscale}
Rlow tap2 tap1 {1k*rscale}
Rbottom tap1 vss {1k*rscale}
* 200 fF like a ref_ladder tap, and like the pad on the other input
Ctap1 tap1 vss {200f*cscale}
Ctap2 tap2 vss {200f*cscale}
Ctap3 tap3 vss {200f*cscale}

* reference select, ref_sel = 0, 1, 2 for vdd/6, vdd/3, vdd/2 (3 also picks vdd/2)
* nmos only, as every tap is at or below vdd/2, and 8 fins slvt keep two in series near 3.7 kOhm at ss
Nref1 tap1 ref_sel0_b low vss nmos_slvt l=20n nfin=8 adej={8*ajf} asej={8*ajf} pdej={8*pjf} psej={8*pjf}
Nref2 tap2 ref_sel0 low vss nmos_slvt l=20n nfin=8 adej={8*ajf} asej={8*ajf} pdej={8*pjf} psej={8*pjf}
Nref_low low ref_sel1_b reference vss nmos_slvt l=20n nfin=8 adej={8*ajf} asej={8*ajf} pdej={8*pjf} psej={8*pjf}
Nref3 tap3 ref_sel1 reference vss nmos_slvt l=20n nfin=8 adej={8*ajf} asej={8*ajf} pdej={8*pjf} psej={8*pjf}

* comparator, the project's slicer as it is
xcmp input reference clk cal t0 t1 t2 t3 t4 t5 cmp vdd vss slicer vth_shift_p={cmp_vth_shift_p} vth_shift_n={cmp_vth_shift_n}

* wire load
Cw_node_b node_b vss {0.15f*wire}
Cw_input input vss {0.15f*wire}
Cw_reference reference vss {0.15f*wire}
Cw_low low vss {0.15f*wire}
Cw_tap1 tap1 vss {0.15f*wire}
Cw_tap2 tap2 vss {0.15f*wire}
Cw_tap3 tap3 vss {0.15f*wire}
Cw_in_sel_b in_sel_b vss {0.15f*wire}
Cw_ref_sel0_b ref_sel0_b vss {0.15f*wire}
Cw_ref_sel1_b ref_sel1_b vss {0.15f*wire}
.ends zq
