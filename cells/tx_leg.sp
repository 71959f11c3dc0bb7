* tx_leg: one binary-weighted leg of the PAM-4 driver: tx_leg pulls up, tx_leg_down pulls down

.subckt tx_leg inner innerb outer outerb d0 d1 d2 d3 pad vdd vss weight=1 ajf=9.2e-16 pjf=6.8e-8

* Fin counts are per unit weight times weight. The constant added to most of them does not scale:
* it carries the 0.15 fF wire on each net, which would otherwise make the small legs slow.

* inner select: lsb passes the static code bits onto y0 and y1
Nn0 y0 innerb d0 vss nmos_lvt l=20n nfin={2*weight+2} adej={(2*weight+2)*ajf} asej={(2*weight+2)*ajf} pdej={(2*weight+2)*pjf} psej={(2*weight+2)*pjf}
Np0 y0 inner d0 vdd pmos_lvt l=20n nfin={2*weight+2} adej={(2*weight+2)*ajf} asej={(2*weight+2)*ajf} pdej={(2*weight+2)*pjf} psej={(2*weight+2)*pjf}
Nn1 y0 inner d1 vss nmos_lvt l=20n nfin={2*weight+2} adej={(2*weight+2)*ajf} asej={(2*weight+2)*ajf} pdej={(2*weight+2)*pjf} psej={(2*weight+2)*pjf}
Np1 y0 innerb d1 vdd pmos_lvt l=20n nfin={2*weight+2} adej={(2*weight+2)*ajf} asej={(2*weight+2)*ajf} pdej={(2*weight+2)*pjf} psej={(2*weight+2)*pjf}
Nn2 y1 innerb d2 vss nmos_lvt l=20n nfin={2*weight+2} adej={(2*weight+2)*ajf} asej={(2*weight+2)*ajf} pdej={(2*weight+2)*pjf} psej={(2*weight+2)*pjf}
Np2 y1 inner d2 vdd pmos_lvt l=20n nfin={2*weight+2} adej={(2*weight+2)*ajf} asej={(2*weight+2)*ajf} pdej={(2*weight+2)*pjf} psej={(2*weight+2)*pjf}
Nn3 y1 inner d3 vss nmos_lvt l=20n nfin={2*weight+2} adej={(2*weight+2)*ajf} asej={(2*weight+2)*ajf} pdej={(2*weight+2)*pjf} psej={(2*weight+2)*pjf}
Np3 y1 innerb d3 vdd pmos_lvt l=20n nfin={2*weight+2} adej={(2*weight+2)*ajf} asej={(2*weight+2)*ajf} pdej={(2*weight+2)*pjf} psej={(2*weight+2)*pjf}

* outer select: msb picks y0 or y1; kept small so sel stays light
Nn4 sel outerb y0 vss nmos_lvt l=20n nfin={weight} adej={weight*ajf} asej={weight*ajf} pdej={weight*pjf} psej={weight*pjf}
Np4 sel outer y0 vdd pmos_lvt l=20n nfin={weight} adej={weight*ajf} asej={weight*ajf} pdej={weight*pjf} psej={weight*pjf}
Nn5 sel outer y1 vss nmos_lvt l=20n nfin={weight} adej={weight*ajf} asej={weight*ajf} pdej={weight*pjf} psej={weight*pjf}
Np5 sel outerb y1 vdd pmos_lvt l=20n nfin={weight} adej={weight*ajf} asej={weight*ajf} pdej={weight*pjf} psej={weight*pjf}

* predriver: the selected bit is 1 for on and the pmos switch is on low, so one inverter;
* sized so this one stage matches the pull-down leg's two
Nn6 gate sel vss vss nmos_lvt l=20n nfin={3*weight+1} adej={(3*weight+1)*ajf} asej={(3*weight+1)*ajf} pdej={(3*weight+1)*pjf} psej={(3*weight+1)*pjf}
Np6 gate sel vdd vdd pmos_lvt l=20n nfin={4*weight+1} adej={(4*weight+1)*ajf} asej={(4*weight+1)*ajf} pdej={(4*weight+1)*pjf} psej={(4*weight+1)*pjf}

* fewest fins with the resistor at 2/3 of the leg and small/large within 1.1 (ss, level 1)
Nsw drain gate vdd vdd pmos_slvt l=20n nfin={15*weight} adej={15*weight*ajf} asej={15*weight*ajf} pdej={15*weight*pjf} psej={15*weight*pjf}
* puts the tt 50 Ohm code (pad at vdd/2) at 40
Rs drain pad {1540*rscale/weight}

Cw_y0 y0 vss {0.15f*wire}
Cw_y1 y1 vss {0.15f*wire}
Cw_sel sel vss {0.15f*wire}
Cw_gate gate vss {0.15f*wire}
Cw_drain drain vss {0.15f*wire}
.ends tx_leg

* the pull-down leg, the same gating with a second predriver stage for the nmos switch
.subckt tx_leg_down inner innerb outer outerb d0 d1 d2 d3 pad vdd vss weight=1 ajf=9.2e-16 pjf=6.8e-8

* Fin counts are per unit weight times weight. The constant added to most of them does not scale:
* it carries the 0.15 fF wire on each net, which would otherwise make the small legs slow.

* inner select, larger than the pull-up's to make up for the second predriver stage
Nn0 y0 innerb d0 vss nmos_lvt l=20n nfin={3*weight+3} adej={(3*weight+3)*ajf} asej={(3*weight+3)*ajf} pdej={(3*weight+3)*pjf} psej={(3*weight+3)*pjf}
Np0 y0 inner d0 vdd pmos_lvt l=20n nfin={3*weight+3} adej={(3*weight+3)*ajf} asej={(3*weight+3)*ajf} pdej={(3*weight+3)*pjf} psej={(3*weight+3)*pjf}
Nn1 y0 inner d1 vss nmos_lvt l=20n nfin={3*weight+3} adej={(3*weight+3)*ajf} asej={(3*weight+3)*ajf} pdej={(3*weight+3)*pjf} psej={(3*weight+3)*pjf}
Np1 y0 innerb d1 vdd pmos_lvt l=20n nfin={3*weight+3} adej={(3*weight+3)*ajf} asej={(3*weight+3)*ajf} pdej={(3*weight+3)*pjf} psej={(3*weight+3)*pjf}
Nn2 y1 innerb d2 vss nmos_lvt l=20n nfin={3*weight+3} adej={(3*weight+3)*ajf} asej={(3*weight+3)*ajf} pdej={(3*weight+3)*pjf} psej={(3*weight+3)*pjf}
Np2 y1 inner d2 vdd pmos_lvt l=20n nfin={3*weight+3} adej={(3*weight+3)*ajf} asej={(3*weight+3)*ajf} pdej={(3*weight+3)*pjf} psej={(3*weight+3)*pjf}
Nn3 y1 inner d3 vss nmos_lvt l=20n nfin={3*weight+3} adej={(3*weight+3)*ajf} asej={(3*weight+3)*ajf} pdej={(3*weight+3)*pjf} psej={(3*weight+3)*pjf}
Np3 y1 innerb d3 vdd pmos_lvt l=20n nfin={3*weight+3} adej={(3*weight+3)*ajf} asej={(3*weight+3)*ajf} pdej={(3*weight+3)*pjf} psej={(3*weight+3)*pjf}

* outer select
Nn4 sel outerb y0 vss nmos_lvt l=20n nfin={2*weight+1} adej={(2*weight+1)*ajf} asej={(2*weight+1)*ajf} pdej={(2*weight+1)*pjf} psej={(2*weight+1)*pjf}
Np4 sel outer y0 vdd pmos_lvt l=20n nfin={2*weight+1} adej={(2*weight+1)*ajf} asej={(2*weight+1)*ajf} pdej={(2*weight+1)*pjf} psej={(2*weight+1)*pjf}
Nn5 sel outer y1 vss nmos_lvt l=20n nfin={2*weight+1} adej={(2*weight+1)*ajf} asej={(2*weight+1)*ajf} pdej={(2*weight+1)*pjf} psej={(2*weight+1)*pjf}
Np5 sel outerb y1 vdd pmos_lvt l=20n nfin={2*weight+1} adej={(2*weight+1)*ajf} asej={(2*weight+1)*ajf} pdej={(2*weight+1)*pjf} psej={(2*weight+1)*pjf}

* predriver: two inverters, the nmos switch is on high
Nn6 selb sel vss vss nmos_lvt l=20n nfin={3*weight+2} adej={(3*weight+2)*ajf} asej={(3*weight+2)*ajf} pdej={(3*weight+2)*pjf} psej={(3*weight+2)*pjf}
Np6 selb sel vdd vdd pmos_lvt l=20n nfin={3*weight+1} adej={(3*weight+1)*ajf} asej={(3*weight+1)*ajf} pdej={(3*weight+1)*pjf} psej={(3*weight+1)*pjf}
Nn7 gate selb vss vss nmos_lvt l=20n nfin={3*weight+1} adej={(3*weight+1)*ajf} asej={(3*weight+1)*ajf} pdej={(3*weight+1)*pjf} psej={(3*weight+1)*pjf}
Np7 gate selb vdd vdd pmos_lvt l=20n nfin={3*weight+1} adej={(3*weight+1)*ajf} asej={(3*weight+1)*ajf} pdej={(3*weight+1)*pjf} psej={(3*weight+1)*pjf}
Cw_selb selb vss {0.15f*wire}

* fewest fins with the resistor at 2/3 of the leg and small/large within 1.1 (ss, level 2)
Nsw drain gate vss vss nmos_slvt l=20n nfin={9*weight} adej={9*weight*ajf} asej={9*weight*ajf} pdej={9*weight*pjf} psej={9*weight*pjf}
* puts the tt 50 Ohm code (small-signal, pad at 0) at 40
Rs drain pad {1450*rscale/weight}

Cw_y0 y0 vss {0.15f*wire}
Cw_y1 y1 vss {0.15f*wire}
Cw_sel sel vss {0.15f*wire}
Cw_gate gate vss {0.15f*wire}
Cw_drain drain vss {0.15f*wire}
.ends tx_leg_down
