* tx_mux4: quarter-rate NAND 4:1 mux of the transmit serialiser

* one lane: g is low while its window is open and d is low
.subckt tx_mux4_lane d open close g vdd vss
.param ajf=9.2e-16 pjf=6.8e-8
* 2:3 fins: x has a whole UI to settle, and d is a held node of tx_retime that must see one small gate pair
Nni x d vss vss nmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf}
Npi x d vdd vdd pmos_lvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf}

* NAND3 of x, open and close
* 2 fins: the close device times the rising edge of out, set against the stack below for equal rise and fall at ss
Npo g open vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf}
Npc g close vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf}
Npx g x vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf}
* The open device sits next to g and turns on last, so the nodes below it are discharged for a UI before each
* edge and no lane carries charge from an earlier window.
* 5 fins: the stack times the falling edge of out, set against Npc for equal rise and fall at ss
Nno g open a vss nmos_lvt l=20n nfin=5 adej={5*ajf} asej={5*ajf} pdej={5*pjf} psej={5*pjf}
Nnc a close b vss nmos_lvt l=20n nfin=5 adej={5*ajf} asej={5*ajf} pdej={5*pjf} psej={5*pjf}
Nnx b x vss vss nmos_lvt l=20n nfin=5 adej={5*ajf} asej={5*ajf} pdej={5*pjf} psej={5*pjf}

Cw_x x vss {0.15f*wire}
Cw_a a vss {0.15f*wire}
Cw_b b vss {0.15f*wire}
.ends tx_mux4_lane

* NAND2 with two stacks in opposite order, so both inputs see the same pull-down
.subckt tx_mux4_nand2 g0 g1 y vdd vss
.param ajf=9.2e-16 pjf=6.8e-8
* 3 fins: y rises on the falling edge of out
Np0 y g0 vdd vdd pmos_lvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf}
Np1 y g1 vdd vdd pmos_lvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf}
* 3 fins a device: the two stacks pull down like a 3-fin device
Nn0t y g0 m0 vss nmos_lvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf}
Nn1b m0 g1 vss vss nmos_lvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf}
Nn1t y g1 m1 vss nmos_lvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf}
Nn0b m1 g0 vss vss nmos_lvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf}
Cw_m0 m0 vss {0.15f*wire}
Cw_m1 m1 vss {0.15f*wire}
.ends tx_mux4_nand2

.subckt tx_mux4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 out vdd vss
.param ajf=9.2e-16 pjf=6.8e-8

* lane i opens on ck(i) rising and closes on ck(i+1) rising, which is ck(i+3) falling
xl0 d0 ck0 ck270 g0 vdd vss tx_mux4_lane
xl1 d1 ck90 ck0 g1 vdd vss tx_mux4_lane
xl2 d2 ck180 ck90 g2 vdd vss tx_mux4_lane
xl3 d3 ck270 ck180 g3 vdd vss tx_mux4_lane

* Even and odd lanes are merged apart, so every boundary hands over from one NAND2 to the other and all four
* take the same path.
xeven g0 g2 even vdd vss tx_mux4_nand2
xodd g1 g3 odd vdd vss tx_mux4_nand2

* NOR2 to out, stacks in opposite order
* 4 fins: 12.5 ps at ss into the driver input needs 3, and 4 gives equal rise and fall
Nne out even vss vss nmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf}
Nno out odd vss vss nmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf}
* 4 fins a device: the two stacks pull up like the 4-fin device that 12.5 ps at ss needs
Npet out even r0 vdd pmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf}
Npob r0 odd vdd vdd pmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf}
Npot out odd r1 vdd pmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf}
Npeb r1 even vdd vdd pmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf}

* clock load dummies
* 2 fins: tx_retime loads ck90 with 2 NMOS and ck270 with 2 PMOS fins more than ck0 and ck180
Nnd vss ck0 vss vss nmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf}
Npd vdd ck180 vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf}

Cw_g0 g0 vss {0.15f*wire}
Cw_g1 g1 vss {0.15f*wire}
Cw_g2 g2 vss {0.15f*wire}
Cw_g3 g3 vss {0.15f*wire}
Cw_even even vss {0.15f*wire}
Cw_odd odd vss {0.15f*wire}
Cw_r0 r0 vss {0.15f*wire}
Cw_r1 r1 vss {0.15f*wire}
.ends tx_mux4
