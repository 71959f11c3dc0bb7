* ref_ladder: the three slicer thresholds, each a 6-bit tap of a string from vss to vdd/2

* 8:1 pass tree, leaves picked by b2 b1 b0
.subckt ref_ladder_mux8 l0 l1 l2 l3 l4 l5 l6 l7 b0 b0b b1 b1b b2 b2b out vss
.param ajf=9.2e-16 pjf=6.8e-8
* 2 fins slvt: 7.4 kOhm at vgs 0.33 V (ss, top tap), 3 in series stay under 7 % of the 320 kOhm sub-string
Na0 l0 b0b m0 vss nmos_slvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf}
Nb0 l1 b0 m0 vss nmos_slvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf}
Na1 l2 b0b m1 vss nmos_slvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf}
Nb1 l3 b0 m1 vss nmos_slvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf}
Na2 l4 b0b m2 vss nmos_slvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf}
Nb2 l5 b0 m2 vss nmos_slvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf}
Na3 l6 b0b m3 vss nmos_slvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf}
Nb3 l7 b0 m3 vss nmos_slvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf}
Nc0 m0 b1b n0 vss nmos_slvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf}
Nd0 m1 b1 n0 vss nmos_slvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf}
Nc1 m2 b1b n1 vss nmos_slvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf}
Nd1 m3 b1 n1 vss nmos_slvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf}
Ne0 n0 b2b out vss nmos_slvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf}
Nf0 n1 b2 out vss nmos_slvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf}
Cw_m0 m0 vss {0.15f*wire}
Cw_m1 m1 vss {0.15f*wire}
Cw_m2 m2 vss {0.15f*wire}
Cw_m3 m3 vss {0.15f*wire}
Cw_n0 n0 vss {0.15f*wire}
Cw_n1 n1 vss {0.15f*wire}
.ends ref_ladder_mux8

* one threshold: the coarse code picks a segment, a sub-string across it gives the fine step
.subckt ref_ladder_tap c0 c1 c2 c3 c4 c5 c6 c7 c8 s0 s1 s2 s3 s4 s5 ref vdd vss
.param ajf=9.2e-16 pjf=6.8e-8
* 1 fin each side: the code bits are static and load only the tree gates
Nni0 s0b s0 vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Npi0 s0b s0 vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nni1 s1b s1 vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Npi1 s1b s1 vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nni2 s2b s2 vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Npi2 s2b s2 vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nni3 s3b s3 vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Npi3 s3b s3 vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nni4 s4b s4 vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Npi4 s4b s4 vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nni5 s5b s5 vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Npi5 s5b s5 vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}

* segment ends
xbot c0 c1 c2 c3 c4 c5 c6 c7 s3 s3b s4 s4b s5 s5b lo vss ref_ladder_mux8
xtop c1 c2 c3 c4 c5 c6 c7 c8 s3 s3b s4 s4b s5 s5b hi vss ref_ladder_mux8

* sub-string, 320 kOhm so that it loads its 500 ohm segment by 0.16 %
Rf0 lo f1 {40k*rscale}
Rf1 f1 f2 {40k*rscale}
Rf2 f2 f3 {40k*rscale}
Rf3 f3 f4 {40k*rscale}
Rf4 f4 f5 {40k*rscale}
Rf5 f5 f6 {40k*rscale}
Rf6 f6 f7 {40k*rscale}
* 15 kOhm, not 40: the six pass switches in series with the sub-string (25 kOhm in the top segment at tt)
* make up the rest, so the step across a segment boundary matches the fine step
Rf7 f7 hi {15k*rscale}
xfine lo f1 f2 f3 f4 f5 f6 f7 s0 s0b s1 s1b s2 s2b ref vss ref_ladder_mux8

Cw_s0b s0b vss {0.15f*wire}
Cw_s1b s1b vss {0.15f*wire}
Cw_s2b s2b vss {0.15f*wire}
Cw_s3b s3b vss {0.15f*wire}
Cw_s4b s4b vss {0.15f*wire}
Cw_s5b s5b vss {0.15f*wire}
Cw_lo lo vss {0.15f*wire}
Cw_hi hi vss {0.15f*wire}
Cw_f1 f1 vss {0.15f*wire}
Cw_f2 f2 vss {0.15f*wire}
Cw_f3 f3 vss {0.15f*wire}
Cw_f4 f4 vss {0.15f*wire}
Cw_f5 f5 vss {0.15f*wire}
Cw_f6 f6 vss {0.15f*wire}
Cw_f7 f7 vss {0.15f*wire}
.ends ref_ladder_tap

.subckt ref_ladder s0_0 s0_1 s0_2 s0_3 s0_4 s0_5 s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 ref0 ref1 ref2 vdd vss
* 8 kOhm string: 61 uW at tt, and a segment far below the sub-strings that hang across it
Rtop vdd c8 {4k*rscale}
Rc7 c8 c7 {500*rscale}
Rc6 c7 c6 {500*rscale}
Rc5 c6 c5 {500*rscale}
Rc4 c5 c4 {500*rscale}
Rc3 c4 c3 {500*rscale}
Rc2 c3 c2 {500*rscale}
Rc1 c2 c1 {500*rscale}
Rc0 c1 vss {500*rscale}

xt0 vss c1 c2 c3 c4 c5 c6 c7 c8 s0_0 s0_1 s0_2 s0_3 s0_4 s0_5 ref0 vdd vss ref_ladder_tap
xt1 vss c1 c2 c3 c4 c5 c6 c7 c8 s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 ref1 vdd vss ref_ladder_tap
xt2 vss c1 c2 c3 c4 c5 c6 c7 c8 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 ref2 vdd vss ref_ladder_tap

* decoupling against the slicers' kickback, 200 fF so the settled tap moves by under 0.2 mV a decision
Cd0 ref0 vss {200f*cscale}
Cd1 ref1 vss {200f*cscale}
Cd2 ref2 vss {200f*cscale}

Cw_c1 c1 vss {0.15f*wire}
Cw_c2 c2 vss {0.15f*wire}
Cw_c3 c3 vss {0.15f*wire}
Cw_c4 c4 vss {0.15f*wire}
Cw_c5 c5 vss {0.15f*wire}
Cw_c6 c6 vss {0.15f*wire}
Cw_c7 c7 vss {0.15f*wire}
Cw_c8 c8 vss {0.15f*wire}
.ends ref_ladder
