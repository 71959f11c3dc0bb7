* tx_mux4: quarter-rate 4:1 mux of the transmit serialiser

* one lane, passing its inverted data to z while both pass gates are on
.subckt tx_mux4_lane d early late earlyb lateb z vdd vss
.param ajf=9.2e-16 pjf=6.8e-8
* 5:8 fins: charges z through both gates within a fifth of a UI at ss, with equal rise and fall
Nni v d vss vss nmos_lvt l=20n nfin=5 adej={5*ajf} asej={5*ajf} pdej={5*pjf} psej={5*pjf}
Npi v d vdd vdd pmos_lvt l=20n nfin=8 adej={8*ajf} asej={8*ajf} pdej={8*pjf} psej={8*pjf}
* the closing gate sits on the data side, so m is driven for a whole UI before the window opens
* 8 fins a side: off z, so its size costs z nothing
Nne m early v vss nmos_lvt l=20n nfin=8 adej={8*ajf} asej={8*ajf} pdej={8*pjf} psej={8*pjf}
Npe m earlyb v vdd pmos_lvt l=20n nfin=8 adej={8*ajf} asej={8*ajf} pdej={8*pjf} psej={8*pjf}
* 4 fins a side: all four opening gates load z
Nnl z late m vss nmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf}
Npl z lateb m vdd pmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf}
Cw_v v vss {0.15f*wire}
Cw_m m vss {0.15f*wire}
.ends tx_mux4_lane

.subckt tx_mux4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 out vdd vss
.param ajf=9.2e-16 pjf=6.8e-8

* window i opens on ck(i) rising and closes on ck(i+3) falling, with ck(i+2) and ck(i+1) as complements
xl0 d0 ck270 ck0 ck90 ck180 z vdd vss tx_mux4_lane
xl1 d1 ck0 ck90 ck180 ck270 z vdd vss tx_mux4_lane
xl2 d2 ck90 ck180 ck270 ck0 z vdd vss tx_mux4_lane
xl3 d3 ck180 ck270 ck0 ck90 z vdd vss tx_mux4_lane

* 6 fins a side: a 10 ps step-driven slew at ss into 1.5 fF and wire needs 5 and 4, and 6:6 gives equal rise and fall
Nno out z vss vss nmos_lvt l=20n nfin=6 adej={6*ajf} asej={6*ajf} pdej={6*pjf} psej={6*pjf}
Npo out z vdd vdd pmos_lvt l=20n nfin=6 adej={6*ajf} asej={6*ajf} pdej={6*pjf} psej={6*pjf}

Cw_z z vss {0.15f*wire}
.ends tx_mux4
