* tx_leg: one binary-weighted leg of the PAM-4 driver: tx_leg pulls up, tx_leg_down pulls down

.subckt tx_leg level0 level1 level2 level3 level0b level1b level2b level3b d0 d1 d2 d3 pad vdd vss weight=1 ajf=9.2e-16 pjf=6.8e-8

* Fin counts are per unit weight times weight. The constant added to most of them does not scale:
* it carries the 0.15 fF wire on each net, which would otherwise make the small legs slow.

* code complements
* one fin: they never switch within a symbol
Nnc0 e0 d0 vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Npc0 e0 d0 vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nnc1 e1 d1 vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Npc1 e1 d1 vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nnc2 e2 d2 vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Npc2 e2 d2 vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nnc3 e3 d3 vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Npc3 e3 d3 vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}

* level select: one tristate inverter a level onto z, each with its level line next to z and its
* static code bit next to the rail, so the code lines only ever see gates
* 2:3 n:p, so z rises and falls alike, at about 0.6 fF of z a tristate nmos fin at every weight
Nnt0 z level0 n0 vss nmos_lvt l=20n nfin={2*weight+1} adej={(2*weight+1)*ajf} asej={(2*weight+1)*ajf} pdej={(2*weight+1)*pjf} psej={(2*weight+1)*pjf}
Nnb0 n0 e0 vss vss nmos_lvt l=20n nfin={2*weight+1} adej={(2*weight+1)*ajf} asej={(2*weight+1)*ajf} pdej={(2*weight+1)*pjf} psej={(2*weight+1)*pjf}
Npt0 z level0b p0 vdd pmos_lvt l=20n nfin={3*weight+1} adej={(3*weight+1)*ajf} asej={(3*weight+1)*ajf} pdej={(3*weight+1)*pjf} psej={(3*weight+1)*pjf}
Npb0 p0 e0 vdd vdd pmos_lvt l=20n nfin={3*weight+1} adej={(3*weight+1)*ajf} asej={(3*weight+1)*ajf} pdej={(3*weight+1)*pjf} psej={(3*weight+1)*pjf}
Nnt1 z level1 n1 vss nmos_lvt l=20n nfin={2*weight+1} adej={(2*weight+1)*ajf} asej={(2*weight+1)*ajf} pdej={(2*weight+1)*pjf} psej={(2*weight+1)*pjf}
Nnb1 n1 e1 vss vss nmos_lvt l=20n nfin={2*weight+1} adej={(2*weight+1)*ajf} asej={(2*weight+1)*ajf} pdej={(2*weight+1)*pjf} psej={(2*weight+1)*pjf}
Npt1 z level1b p1 vdd pmos_lvt l=20n nfin={3*weight+1} adej={(3*weight+1)*ajf} asej={(3*weight+1)*ajf} pdej={(3*weight+1)*pjf} psej={(3*weight+1)*pjf}
Npb1 p1 e1 vdd vdd pmos_lvt l=20n nfin={3*weight+1} adej={(3*weight+1)*ajf} asej={(3*weight+1)*ajf} pdej={(3*weight+1)*pjf} psej={(3*weight+1)*pjf}
Nnt2 z level2 n2 vss nmos_lvt l=20n nfin={2*weight+1} adej={(2*weight+1)*ajf} asej={(2*weight+1)*ajf} pdej={(2*weight+1)*pjf} psej={(2*weight+1)*pjf}
Nnb2 n2 e2 vss vss nmos_lvt l=20n nfin={2*weight+1} adej={(2*weight+1)*ajf} asej={(2*weight+1)*ajf} pdej={(2*weight+1)*pjf} psej={(2*weight+1)*pjf}
Npt2 z level2b p2 vdd pmos_lvt l=20n nfin={3*weight+1} adej={(3*weight+1)*ajf} asej={(3*weight+1)*ajf} pdej={(3*weight+1)*pjf} psej={(3*weight+1)*pjf}
Npb2 p2 e2 vdd vdd pmos_lvt l=20n nfin={3*weight+1} adej={(3*weight+1)*ajf} asej={(3*weight+1)*ajf} pdej={(3*weight+1)*pjf} psej={(3*weight+1)*pjf}
Nnt3 z level3 n3 vss nmos_lvt l=20n nfin={2*weight+1} adej={(2*weight+1)*ajf} asej={(2*weight+1)*ajf} pdej={(2*weight+1)*pjf} psej={(2*weight+1)*pjf}
Nnb3 n3 e3 vss vss nmos_lvt l=20n nfin={2*weight+1} adej={(2*weight+1)*ajf} asej={(2*weight+1)*ajf} pdej={(2*weight+1)*pjf} psej={(2*weight+1)*pjf}
Npt3 z level3b p3 vdd pmos_lvt l=20n nfin={3*weight+1} adej={(3*weight+1)*ajf} asej={(3*weight+1)*ajf} pdej={(3*weight+1)*pjf} psej={(3*weight+1)*pjf}
Npb3 p3 e3 vdd vdd pmos_lvt l=20n nfin={3*weight+1} adej={(3*weight+1)*ajf} asej={(3*weight+1)*ajf} pdej={(3*weight+1)*pjf} psej={(3*weight+1)*pjf}

* predriver: one stage into the pmos switch gate (0.86 fF a unit weight)
Nnd gate z vss vss nmos_lvt l=20n nfin={3*weight+1} adej={(3*weight+1)*ajf} asej={(3*weight+1)*ajf} pdej={(3*weight+1)*pjf} psej={(3*weight+1)*pjf}
Npd gate z vdd vdd pmos_lvt l=20n nfin={4*weight+1} adej={(4*weight+1)*ajf} asej={(4*weight+1)*ajf} pdej={(4*weight+1)*pjf} psej={(4*weight+1)*pjf}

* fewest fins with the resistor at 2/3 of the leg and small/large within 1.1 (ss, level 1)
Nsw drain gate vdd vdd pmos_slvt l=20n nfin={15*weight} adej={15*weight*ajf} asej={15*weight*ajf} pdej={15*weight*pjf} psej={15*weight*pjf}
* puts the tt 50 Ohm code (pad at vdd/2) at 40
Rs drain pad {1540*rscale/weight}

Cw_e0 e0 vss {0.15f*wire}
Cw_e1 e1 vss {0.15f*wire}
Cw_e2 e2 vss {0.15f*wire}
Cw_e3 e3 vss {0.15f*wire}
Cw_n0 n0 vss {0.15f*wire}
Cw_p0 p0 vss {0.15f*wire}
Cw_n1 n1 vss {0.15f*wire}
Cw_p1 p1 vss {0.15f*wire}
Cw_n2 n2 vss {0.15f*wire}
Cw_p2 p2 vss {0.15f*wire}
Cw_n3 n3 vss {0.15f*wire}
Cw_p3 p3 vss {0.15f*wire}
Cw_z z vss {0.15f*wire}
Cw_gate gate vss {0.15f*wire}
Cw_drain drain vss {0.15f*wire}
.ends tx_leg

* the pull-down leg: the same gating without the code complements, as the nmos switch is on high
.subckt tx_leg_down level0 level1 level2 level3 level0b level1b level2b level3b d0 d1 d2 d3 pad vdd vss weight=1 ajf=9.2e-16 pjf=6.8e-8

* Fin counts are per unit weight times weight. The constant added to most of them does not scale:
* it carries the 0.15 fF wire on each net, which would otherwise make the small legs slow.

* level select, the same as the pull-up leg's but fed the code bits themselves
Nnt0 z level0 n0 vss nmos_lvt l=20n nfin={2*weight+1} adej={(2*weight+1)*ajf} asej={(2*weight+1)*ajf} pdej={(2*weight+1)*pjf} psej={(2*weight+1)*pjf}
Nnb0 n0 d0 vss vss nmos_lvt l=20n nfin={2*weight+1} adej={(2*weight+1)*ajf} asej={(2*weight+1)*ajf} pdej={(2*weight+1)*pjf} psej={(2*weight+1)*pjf}
Npt0 z level0b p0 vdd pmos_lvt l=20n nfin={3*weight+1} adej={(3*weight+1)*ajf} asej={(3*weight+1)*ajf} pdej={(3*weight+1)*pjf} psej={(3*weight+1)*pjf}
Npb0 p0 d0 vdd vdd pmos_lvt l=20n nfin={3*weight+1} adej={(3*weight+1)*ajf} asej={(3*weight+1)*ajf} pdej={(3*weight+1)*pjf} psej={(3*weight+1)*pjf}
Nnt1 z level1 n1 vss nmos_lvt l=20n nfin={2*weight+1} adej={(2*weight+1)*ajf} asej={(2*weight+1)*ajf} pdej={(2*weight+1)*pjf} psej={(2*weight+1)*pjf}
Nnb1 n1 d1 vss vss nmos_lvt l=20n nfin={2*weight+1} adej={(2*weight+1)*ajf} asej={(2*weight+1)*ajf} pdej={(2*weight+1)*pjf} psej={(2*weight+1)*pjf}
Npt1 z level1b p1 vdd pmos_lvt l=20n nfin={3*weight+1} adej={(3*weight+1)*ajf} asej={(3*weight+1)*ajf} pdej={(3*weight+1)*pjf} psej={(3*weight+1)*pjf}
Npb1 p1 d1 vdd vdd pmos_lvt l=20n nfin={3*weight+1} adej={(3*weight+1)*ajf} asej={(3*weight+1)*ajf} pdej={(3*weight+1)*pjf} psej={(3*weight+1)*pjf}
Nnt2 z level2 n2 vss nmos_lvt l=20n nfin={2*weight+1} adej={(2*weight+1)*ajf} asej={(2*weight+1)*ajf} pdej={(2*weight+1)*pjf} psej={(2*weight+1)*pjf}
Nnb2 n2 d2 vss vss nmos_lvt l=20n nfin={2*weight+1} adej={(2*weight+1)*ajf} asej={(2*weight+1)*ajf} pdej={(2*weight+1)*pjf} psej={(2*weight+1)*pjf}
Npt2 z level2b p2 vdd pmos_lvt l=20n nfin={3*weight+1} adej={(3*weight+1)*ajf} asej={(3*weight+1)*ajf} pdej={(3*weight+1)*pjf} psej={(3*weight+1)*pjf}
Npb2 p2 d2 vdd vdd pmos_lvt l=20n nfin={3*weight+1} adej={(3*weight+1)*ajf} asej={(3*weight+1)*ajf} pdej={(3*weight+1)*pjf} psej={(3*weight+1)*pjf}
Nnt3 z level3 n3 vss nmos_lvt l=20n nfin={2*weight+1} adej={(2*weight+1)*ajf} asej={(2*weight+1)*ajf} pdej={(2*weight+1)*pjf} psej={(2*weight+1)*pjf}
Nnb3 n3 d3 vss vss nmos_lvt l=20n nfin={2*weight+1} adej={(2*weight+1)*ajf} asej={(2*weight+1)*ajf} pdej={(2*weight+1)*pjf} psej={(2*weight+1)*pjf}
Npt3 z level3b p3 vdd pmos_lvt l=20n nfin={3*weight+1} adej={(3*weight+1)*ajf} asej={(3*weight+1)*ajf} pdej={(3*weight+1)*pjf} psej={(3*weight+1)*pjf}
Npb3 p3 d3 vdd vdd pmos_lvt l=20n nfin={3*weight+1} adej={(3*weight+1)*ajf} asej={(3*weight+1)*ajf} pdej={(3*weight+1)*pjf} psej={(3*weight+1)*pjf}

* predriver: 2:2 into the lighter nmos switch gate (0.59 fF a unit weight), which keeps the
* pull-down gate edges with the pull-up ones
Nnd gate z vss vss nmos_lvt l=20n nfin={2*weight+1} adej={(2*weight+1)*ajf} asej={(2*weight+1)*ajf} pdej={(2*weight+1)*pjf} psej={(2*weight+1)*pjf}
Npd gate z vdd vdd pmos_lvt l=20n nfin={2*weight+1} adej={(2*weight+1)*ajf} asej={(2*weight+1)*ajf} pdej={(2*weight+1)*pjf} psej={(2*weight+1)*pjf}

* fewest fins with the resistor at 2/3 of the leg and small/large within 1.1 (ss, level 2)
Nsw drain gate vss vss nmos_slvt l=20n nfin={9*weight} adej={9*weight*ajf} asej={9*weight*ajf} pdej={9*weight*pjf} psej={9*weight*pjf}
* puts the tt 50 Ohm code (small-signal, pad at 0) at 40
Rs drain pad {1450*rscale/weight}

Cw_n0 n0 vss {0.15f*wire}
Cw_p0 p0 vss {0.15f*wire}
Cw_n1 n1 vss {0.15f*wire}
Cw_p1 p1 vss {0.15f*wire}
Cw_n2 n2 vss {0.15f*wire}
Cw_p2 p2 vss {0.15f*wire}
Cw_n3 n3 vss {0.15f*wire}
Cw_p3 p3 vss {0.15f*wire}
Cw_z z vss {0.15f*wire}
Cw_gate gate vss {0.15f*wire}
Cw_drain drain vss {0.15f*wire}
.ends tx_leg_down
