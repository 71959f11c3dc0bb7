* strobe_dly: strobe delay line, 8 taps by 8 varactor steps on the forwarded clock

.subckt strobe_dly ck_in c0 c1 c2 c3 c4 c5 ck_out vdd vss
.param ajf=9.2e-16 pjf=6.8e-8

* tap chain: 16 inverters, each driving the next through 920 Ohm
* 920 Ohm keeps the largest step at ss with doubled wire near 2.5 ps and the shortest boundary step at ff above 0.2 ps.
* The first pull-down carries the duty trim resistor. It delays every rising edge by the same amount and centres
* the high time of ck_out on that of ck_in, which also takes up the offset of the first pair (24 into 36 fins).
* The half taps (h nodes) carry 0.9 fF to balance the tree load on the taps.
Nh0n h0pd ck_in vss vss nmos_slvt l=20n nfin=24 adej={24*ajf} asej={24*ajf} pdej={24*pjf} psej={24*pjf} $ 24 fins: the ck_in load clk_rx was sized for
Nh0p h0 ck_in vdd vdd pmos_slvt l=20n nfin=24 adej={24*ajf} asej={24*ajf} pdej={24*pjf} psej={24*pjf} $ same as the nmos
Rtrim h0pd h0 {685*rscale}
Ch0 h0 vss {0.9f*cscale}
Rh0 h0 h0r {920*rscale}
Ntap0n tap0 h0r vss vss nmos_slvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf} $ 36 fins: the tree state and the wire move the tap step less
Ntap0p tap0 h0r vdd vdd pmos_slvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}
Rtap0 tap0 tap0r {920*rscale}
Nh1n h1 tap0r vss vss nmos_slvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}
Nh1p h1 tap0r vdd vdd pmos_slvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}
Ch1 h1 vss {0.9f*cscale}
Rh1 h1 h1r {920*rscale}
Ntap1n tap1 h1r vss vss nmos_slvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}
Ntap1p tap1 h1r vdd vdd pmos_slvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}
Rtap1 tap1 tap1r {920*rscale}
Nh2n h2 tap1r vss vss nmos_slvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}
Nh2p h2 tap1r vdd vdd pmos_slvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}
Ch2 h2 vss {0.9f*cscale}
Rh2 h2 h2r {920*rscale}
Ntap2n tap2 h2r vss vss nmos_slvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}
Ntap2p tap2 h2r vdd vdd pmos_slvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}
Rtap2 tap2 tap2r {920*rscale}
Nh3n h3 tap2r vss vss nmos_slvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}
Nh3p h3 tap2r vdd vdd pmos_slvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}
Ch3 h3 vss {0.9f*cscale}
Rh3 h3 h3r {920*rscale}
Ntap3n tap3 h3r vss vss nmos_slvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}
Ntap3p tap3 h3r vdd vdd pmos_slvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}
Rtap3 tap3 tap3r {920*rscale}
Nh4n h4 tap3r vss vss nmos_slvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}
Nh4p h4 tap3r vdd vdd pmos_slvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}
Ch4 h4 vss {0.9f*cscale}
Rh4 h4 h4r {920*rscale}
Ntap4n tap4 h4r vss vss nmos_slvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}
Ntap4p tap4 h4r vdd vdd pmos_slvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}
Rtap4 tap4 tap4r {920*rscale}
Nh5n h5 tap4r vss vss nmos_slvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}
Nh5p h5 tap4r vdd vdd pmos_slvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}
Ch5 h5 vss {0.9f*cscale}
Rh5 h5 h5r {920*rscale}
Ntap5n tap5 h5r vss vss nmos_slvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}
Ntap5p tap5 h5r vdd vdd pmos_slvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}
Rtap5 tap5 tap5r {920*rscale}
Nh6n h6 tap5r vss vss nmos_slvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}
Nh6p h6 tap5r vdd vdd pmos_slvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}
Ch6 h6 vss {0.9f*cscale}
Rh6 h6 h6r {920*rscale}
Ntap6n tap6 h6r vss vss nmos_slvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}
Ntap6p tap6 h6r vdd vdd pmos_slvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}
Rtap6 tap6 tap6r {920*rscale}
Nh7n h7 tap6r vss vss nmos_slvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}
Nh7p h7 tap6r vdd vdd pmos_slvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}
Ch7 h7 vss {0.9f*cscale}
Rh7 h7 h7r {920*rscale}
Ntap7n tap7 h7r vss vss nmos_slvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}
Ntap7p tap7 h7r vdd vdd pmos_slvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}
Rtap7 tap7 tap7r {920*rscale}
* tail stage: gives tap7 the same load as the taps before it
Ntailn tail tap7r vss vss nmos_slvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}
Ntailp tail tap7r vdd vdd pmos_slvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}

* tap tree on Gray selects: leaves g0, middle g1, root g2
* The leaves take the taps in Gray order, so one adjacent step flips exactly one select and that mux swaps two
* adjacent taps. Every pass gate is 3 n + 6 p fins: the wide pmos evens out rising and falling edges at ss.
Nleaf0an leaf0 g0b tap0 vss nmos_slvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf} $ 3 fins: tree in about 15 ps at ss
Nleaf0ap leaf0 g0 tap0 vdd pmos_slvt l=20n nfin=6 adej={6*ajf} asej={6*ajf} pdej={6*pjf} psej={6*pjf} $ twice the nmos, rise matches fall
Nleaf0bn leaf0 g0 tap1 vss nmos_slvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf}
Nleaf0bp leaf0 g0b tap1 vdd pmos_slvt l=20n nfin=6 adej={6*ajf} asej={6*ajf} pdej={6*pjf} psej={6*pjf}
Nleaf1an leaf1 g0b tap3 vss nmos_slvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf}
Nleaf1ap leaf1 g0 tap3 vdd pmos_slvt l=20n nfin=6 adej={6*ajf} asej={6*ajf} pdej={6*pjf} psej={6*pjf}
Nleaf1bn leaf1 g0 tap2 vss nmos_slvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf}
Nleaf1bp leaf1 g0b tap2 vdd pmos_slvt l=20n nfin=6 adej={6*ajf} asej={6*ajf} pdej={6*pjf} psej={6*pjf}
Nleaf2an leaf2 g0b tap7 vss nmos_slvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf}
Nleaf2ap leaf2 g0 tap7 vdd pmos_slvt l=20n nfin=6 adej={6*ajf} asej={6*ajf} pdej={6*pjf} psej={6*pjf}
Nleaf2bn leaf2 g0 tap6 vss nmos_slvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf}
Nleaf2bp leaf2 g0b tap6 vdd pmos_slvt l=20n nfin=6 adej={6*ajf} asej={6*ajf} pdej={6*pjf} psej={6*pjf}
Nleaf3an leaf3 g0b tap4 vss nmos_slvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf}
Nleaf3ap leaf3 g0 tap4 vdd pmos_slvt l=20n nfin=6 adej={6*ajf} asej={6*ajf} pdej={6*pjf} psej={6*pjf}
Nleaf3bn leaf3 g0 tap5 vss nmos_slvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf}
Nleaf3bp leaf3 g0b tap5 vdd pmos_slvt l=20n nfin=6 adej={6*ajf} asej={6*ajf} pdej={6*pjf} psej={6*pjf}
Nmid0an mid0 g1b leaf0 vss nmos_slvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf}
Nmid0ap mid0 g1 leaf0 vdd pmos_slvt l=20n nfin=6 adej={6*ajf} asej={6*ajf} pdej={6*pjf} psej={6*pjf}
Nmid0bn mid0 g1 leaf1 vss nmos_slvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf}
Nmid0bp mid0 g1b leaf1 vdd pmos_slvt l=20n nfin=6 adej={6*ajf} asej={6*ajf} pdej={6*pjf} psej={6*pjf}
Nmid1an mid1 g1b leaf2 vss nmos_slvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf}
Nmid1ap mid1 g1 leaf2 vdd pmos_slvt l=20n nfin=6 adej={6*ajf} asej={6*ajf} pdej={6*pjf} psej={6*pjf}
Nmid1bn mid1 g1 leaf3 vss nmos_slvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf}
Nmid1bp mid1 g1b leaf3 vdd pmos_slvt l=20n nfin=6 adej={6*ajf} asej={6*ajf} pdej={6*pjf} psej={6*pjf}
Nrootan mux g2b mid0 vss nmos_slvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf}
Nrootap mux g2 mid0 vdd pmos_slvt l=20n nfin=6 adej={6*ajf} asej={6*ajf} pdej={6*pjf} psej={6*pjf}
Nrootbn mux g2 mid1 vss nmos_slvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf}
Nrootbp mux g2b mid1 vdd pmos_slvt l=20n nfin=6 adej={6*ajf} asej={6*ajf} pdej={6*pjf} psej={6*pjf}

* retime clocks
Nk1n k1 mux vss vss nmos_slvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ 1 fin: slow k1 edge balances the duty over corners
Nk1p k1 mux vdd vdd pmos_slvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nk2n k2 k1 vss vss nmos_slvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: three slave gates and k3
Nk2p k2 k1 vdd vdd pmos_slvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf}
Nk3n k3 k2 vss vss nmos_slvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ opens the master after the fine window shut
Nk3p k3 k2 vdd vdd pmos_slvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}

* fine cell: two matched inverters, each node loaded by the same three binary varactors
Nfan fa k1 vss vss nmos_slvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf} $ 3 fins: 8-fin unit varactor gives one step
Nfap fa k1 vdd vdd pmos_slvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf}
Nfbn fb fa vss vss nmos_slvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf} $ same as fa, so rise and fall see equal loads
Nfbp fb fa vdd vdd pmos_slvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf}
Noutn ck_out fb vss vss nmos_slvt l=20n nfin=6 adej={6*ajf} asej={6*ajf} pdej={6*pjf} psej={6*pjf} $ 6 fins: clock buffer input of up to 2 fF
Noutp ck_out fb vdd vdd pmos_slvt l=20n nfin=6 adej={6*ajf} asej={6*ajf} pdej={6*pjf} psej={6*pjf}
Nvara0 f0 fa f0 vdd pmos_slvt l=20n nfin=8 adej={8*ajf} asej={8*ajf} pdej={8*pjf} psej={8*pjf} $ 8 fins: half a step on each node at ss
Nvarb0 f0 fb f0 vdd pmos_slvt l=20n nfin=8 adej={8*ajf} asej={8*ajf} pdej={8*pjf} psej={8*pjf}
Nvara1 f1 fa f1 vdd pmos_slvt l=20n nfin=16 adej={16*ajf} asej={16*ajf} pdej={16*pjf} psej={16*pjf} $ two units
Nvarb1 f1 fb f1 vdd pmos_slvt l=20n nfin=16 adej={16*ajf} asej={16*ajf} pdej={16*pjf} psej={16*pjf}
Nvara2 f2 fa f2 vdd pmos_slvt l=20n nfin=32 adej={32*ajf} asej={32*ajf} pdej={32*pjf} psej={32*pjf} $ four units
Nvarb2 f2 fb f2 vdd pmos_slvt l=20n nfin=32 adej={32*ajf} asej={32*ajf} pdej={32*pjf} psej={32*pjf}
* copy of the fine window's fb input, so fa carries the same gate
Nfdn fd fa vss vss nmos_slvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: as Nfwnb
Nfdp fd fa vdd vdd pmos_slvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf} $ 4 fins: as Nfwpb

* master window: open from k3 rising to ck_out falling, in the low phase
Nmwna mwb k3 mwx vss nmos_slvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: six master pass gates per line
Nmwnb mwx ck_out vss vss nmos_slvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf}
Nmwpa mwb k3 vdd vdd pmos_slvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf}
Nmwpb mwb ck_out vdd vdd pmos_slvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf}
Nmwn mw mwb vss vss nmos_slvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf}
Nmwp mw mwb vdd vdd pmos_slvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf}

* fine window: open from fb falling (fine cell settled) to k1 rising, in the high phase
Nfwna fw k1 vss vss nmos_slvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: seven fine slave gate fins
Nfwnb fw fb vss vss nmos_slvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf}
Nfwpa fwx k1 vdd vdd pmos_slvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf} $ stacked pmos at twice the width
Nfwpb fw fb fwx vdd pmos_slvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf}
Nfwbn fwb fw vss vss nmos_slvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf}
Nfwbp fwb fw vdd vdd pmos_slvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf}

* masters: pass gate and inverter, frozen from ck_out falling until k3 rises
* The port takes the logic's Gray code, so a step moves one master, and a master that closes on a moving
* bit can only hold the old code or the new one.
Nms0n ms0 mw c0 vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ lvt: low leakage on the held node
Nms0p ms0 mwb c0 vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nmb0n mb0 ms0 vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ 1 fin: pass-gate data and one inverter
Nmb0p mb0 ms0 vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nms1n ms1 mw c1 vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nms1p ms1 mwb c1 vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nmb1n mb1 ms1 vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nmb1p mb1 ms1 vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nms2n ms2 mw c2 vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nms2p ms2 mwb c2 vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nmb2n mb2 ms2 vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nmb2p mb2 ms2 vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nms3n ms3 mw c3 vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nms3p ms3 mwb c3 vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nmb3n mb3 ms3 vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nmb3p mb3 ms3 vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nms4n ms4 mw c4 vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nms4p ms4 mwb c4 vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nmb4n mb4 ms4 vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nmb4p mb4 ms4 vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nms5n ms5 mw c5 vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nms5p ms5 mwb c5 vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nmb5n mb5 ms5 vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nmb5p mb5 ms5 vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
* the Gray bits again in true polarity, driven, as decoder data
Nmy0n my0 mb0 vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nmy0p my0 mb0 vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nmy1n my1 mb1 vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nmy1p my1 mb1 vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nmy2n my2 mb2 vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nmy2p my2 mb2 vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nmy3n my3 mb3 vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nmy3p my3 mb3 vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nmy4n my4 mb4 vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nmy4p my4 mb4 vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}

* Gray to binary on the frozen master outputs: b3 = c5 xor c4 xor c3, b2 = b3 xor c2, b1 = b2 xor c1, b0 = b1 xor c0
* The coarse selects take c5, c4 and c3 straight from the masters. The chain has half a period between the
* master close and the fine window to settle, so its ripple on a step such as 31 to 32 never reaches a slave.
Nx54an x54 ms5 mb4 vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ 1 fin: gates of the next stage only
Nx54ap x54 mb5 mb4 vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nx54cn x54 mb5 my4 vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nx54cp x54 ms5 my4 vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nx54bn x54b x54 vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nx54bp x54b x54 vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nb3an b3 x54 mb3 vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nb3ap b3 x54b mb3 vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nb3cn b3 x54b my3 vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nb3cp b3 x54 my3 vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nb3bn b3b b3 vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nb3bp b3b b3 vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nb2an b2 b3 mb2 vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nb2ap b2 b3b mb2 vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nb2cn b2 b3b my2 vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nb2cp b2 b3 my2 vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nb2bn b2b b2 vss vss nmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf} $ fins follow the fine weight: drives the fs2 slave
Nb2bp b2b b2 vdd vdd pmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf}
Nb1an b1 b2 mb1 vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nb1ap b1 b2b mb1 vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nb1cn b1 b2b my1 vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nb1cp b1 b2 my1 vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nb1bn b1b b1 vss vss nmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ fins follow the fine weight
Nb1bp b1b b1 vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf}
* b0 is formed inverted, as the fs0 slave takes it
Nb0ban b0b b1 my0 vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nb0bap b0b b1b my0 vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nb0bcn b0b b1b mb0 vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nb0bcp b0b b1 mb0 vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}

* coarse slaves: open from k1 falling to k2 falling, early in the high phase while old and new taps agree
* Both select polarities come from inverters, because a floating select line follows the taps through the pass gates.
Nsg2n sg2 k2 mb5 vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nsg2p sg2 k1 mb5 vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Ng2n g2 sg2 vss vss nmos_slvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf} $ 4 fins: select lines of up to 36 gate fins
Ng2p g2 sg2 vdd vdd pmos_slvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf}
Ng2bn g2b g2 vss vss nmos_slvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf}
Ng2bp g2b g2 vdd vdd pmos_slvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf}
Nsg1n sg1 k2 mb4 vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nsg1p sg1 k1 mb4 vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Ng1n g1 sg1 vss vss nmos_slvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf}
Ng1p g1 sg1 vdd vdd pmos_slvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf}
Ng1bn g1b g1 vss vss nmos_slvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf}
Ng1bp g1b g1 vdd vdd pmos_slvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf}
Nsg0n sg0 k2 mb3 vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nsg0p sg0 k1 mb3 vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Ng0n g0 sg0 vss vss nmos_slvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf}
Ng0p g0 sg0 vdd vdd pmos_slvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf}
Ng0bn g0b g0 vss vss nmos_slvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf}
Ng0bp g0b g0 vdd vdd pmos_slvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf}

* fine slaves: open in the fine window, later in the same high phase
Nfs0n fs0 fw b0b vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ fins follow the fine weight
Nfs0p fs0 fwb b0b vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nf0n f0 fs0 vss vss nmos_slvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins for 16 varactor fins
Nf0p f0 fs0 vdd vdd pmos_slvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf}
Nfs1n fs1 fw b1b vss nmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf}
Nfs1p fs1 fwb b1b vdd pmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf}
Nf1n f1 fs1 vss vss nmos_slvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf}
Nf1p f1 fs1 vdd vdd pmos_slvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf}
Nfs2n fs2 fw b2b vss nmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf}
Nfs2p fs2 fwb b2b vdd pmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf}
Nf2n f2 fs2 vss vss nmos_slvt l=20n nfin=8 adej={8*ajf} asej={8*ajf} pdej={8*pjf} psej={8*pjf}
Nf2p f2 fs2 vdd vdd pmos_slvt l=20n nfin=8 adej={8*ajf} asej={8*ajf} pdej={8*pjf} psej={8*pjf}

* wire load
Cw_h0pd h0pd vss {0.15f*wire}
Cw_h0 h0 vss {0.15f*wire}
Cw_h0r h0r vss {0.15f*wire}
Cw_h1 h1 vss {0.15f*wire}
Cw_h1r h1r vss {0.15f*wire}
Cw_h2 h2 vss {0.15f*wire}
Cw_h2r h2r vss {0.15f*wire}
Cw_h3 h3 vss {0.15f*wire}
Cw_h3r h3r vss {0.15f*wire}
Cw_h4 h4 vss {0.15f*wire}
Cw_h4r h4r vss {0.15f*wire}
Cw_h5 h5 vss {0.15f*wire}
Cw_h5r h5r vss {0.15f*wire}
Cw_h6 h6 vss {0.15f*wire}
Cw_h6r h6r vss {0.15f*wire}
Cw_h7 h7 vss {0.15f*wire}
Cw_h7r h7r vss {0.15f*wire}
Cw_tap0 tap0 vss {0.15f*wire}
Cw_tap0r tap0r vss {0.15f*wire}
Cw_tap1 tap1 vss {0.15f*wire}
Cw_tap1r tap1r vss {0.15f*wire}
Cw_tap2 tap2 vss {0.15f*wire}
Cw_tap2r tap2r vss {0.15f*wire}
Cw_tap3 tap3 vss {0.15f*wire}
Cw_tap3r tap3r vss {0.15f*wire}
Cw_tap4 tap4 vss {0.15f*wire}
Cw_tap4r tap4r vss {0.15f*wire}
Cw_tap5 tap5 vss {0.15f*wire}
Cw_tap5r tap5r vss {0.15f*wire}
Cw_tap6 tap6 vss {0.15f*wire}
Cw_tap6r tap6r vss {0.15f*wire}
Cw_tap7 tap7 vss {0.15f*wire}
Cw_tap7r tap7r vss {0.15f*wire}
Cw_tail tail vss {0.15f*wire}
Cw_leaf0 leaf0 vss {0.15f*wire}
Cw_leaf1 leaf1 vss {0.15f*wire}
Cw_leaf2 leaf2 vss {0.15f*wire}
Cw_leaf3 leaf3 vss {0.15f*wire}
Cw_mid0 mid0 vss {0.15f*wire}
Cw_mid1 mid1 vss {0.15f*wire}
Cw_mux mux vss {0.15f*wire}
Cw_k1 k1 vss {0.15f*wire}
Cw_k2 k2 vss {0.15f*wire}
Cw_k3 k3 vss {0.15f*wire}
Cw_fa fa vss {0.15f*wire}
Cw_fb fb vss {0.15f*wire}
Cw_fd fd vss {0.15f*wire}
Cw_f0 f0 vss {0.15f*wire}
Cw_f1 f1 vss {0.15f*wire}
Cw_f2 f2 vss {0.15f*wire}
Cw_mwb mwb vss {0.15f*wire}
Cw_mwx mwx vss {0.15f*wire}
Cw_mw mw vss {0.15f*wire}
Cw_fw fw vss {0.15f*wire}
Cw_fwx fwx vss {0.15f*wire}
Cw_fwb fwb vss {0.15f*wire}
Cw_ms0 ms0 vss {0.15f*wire}
Cw_ms1 ms1 vss {0.15f*wire}
Cw_ms2 ms2 vss {0.15f*wire}
Cw_ms3 ms3 vss {0.15f*wire}
Cw_ms4 ms4 vss {0.15f*wire}
Cw_ms5 ms5 vss {0.15f*wire}
Cw_mb0 mb0 vss {0.15f*wire}
Cw_mb1 mb1 vss {0.15f*wire}
Cw_mb2 mb2 vss {0.15f*wire}
Cw_mb3 mb3 vss {0.15f*wire}
Cw_mb4 mb4 vss {0.15f*wire}
Cw_mb5 mb5 vss {0.15f*wire}
Cw_my0 my0 vss {0.15f*wire}
Cw_my1 my1 vss {0.15f*wire}
Cw_my2 my2 vss {0.15f*wire}
Cw_my3 my3 vss {0.15f*wire}
Cw_my4 my4 vss {0.15f*wire}
Cw_x54 x54 vss {0.15f*wire}
Cw_x54b x54b vss {0.15f*wire}
Cw_b3 b3 vss {0.15f*wire}
Cw_b3b b3b vss {0.15f*wire}
Cw_b2 b2 vss {0.15f*wire}
Cw_b2b b2b vss {0.15f*wire}
Cw_b1 b1 vss {0.15f*wire}
Cw_b1b b1b vss {0.15f*wire}
Cw_b0b b0b vss {0.15f*wire}
Cw_sg2 sg2 vss {0.15f*wire}
Cw_sg1 sg1 vss {0.15f*wire}
Cw_sg0 sg0 vss {0.15f*wire}
Cw_g2 g2 vss {0.15f*wire}
Cw_g2b g2b vss {0.15f*wire}
Cw_g1 g1 vss {0.15f*wire}
Cw_g1b g1b vss {0.15f*wire}
Cw_g0 g0 vss {0.15f*wire}
Cw_g0b g0b vss {0.15f*wire}
Cw_fs0 fs0 vss {0.15f*wire}
Cw_fs1 fs1 vss {0.15f*wire}
Cw_fs2 fs2 vss {0.15f*wire}
.ends strobe_dly
