* tx_retime, behavioural stand-in
.subckt tx_retime d0 d1 d2 d3 d4 d5 d6 d7 ck1p5 ck1p5b ck0 ck90 ck180 ck270 q0 q1 q2 q3 vdd vss
ain [d0 d1 d2 d3 d4 d5 d6 d7 ck1p5 ck1p5b ck0 ck90 ck180 ck270] [e0 e1 e2 e3 e4 e5 e6 e7 k15 k15b k0 k90 k180 k270] bhv_in
* capture on ck1p5, second half held on past the next capture
ac0 e0 k15 null null a0 null bhv_dff
ac1 e1 k15 null null a1 null bhv_dff
ac2 e2 k15 null null a2 null bhv_dff
ac3 e3 k15 null null a3 null bhv_dff
ac4 e4 k15 null null a4 null bhv_dff
ac5 e5 k15 null null a5 null bhv_dff
ac6 e6 k15 null null a6 null bhv_dff
ac7 e7 k15 null null a7 null bhv_dff
ab4 a4 k15b null null b4 null bhv_dff
ab5 a5 k15b null null b5 null bhv_dff
ab6 a6 k15b null null b6 null bhv_dff
ab7 a7 k15b null null b7 null bhv_dff
* 2:1 selection, then re-latch 3 UI ahead of each NAND window
ah0 [a0 k15] h0 bhv_and
al0 [b4 k15b] l0 bhv_and
am0 [h0 l0] m0 bhv_or
ah1 [a1 k15] h1 bhv_and
al1 [b5 k15b] l1 bhv_and
am1 [h1 l1] m1 bhv_or
ah2 [a2 k15] h2 bhv_and
al2 [b6 k15b] l2 bhv_and
am2 [h2 l2] m2 bhv_or
ah3 [a3 k15b] h3 bhv_and
al3 [b7 k15] l3 bhv_and
am3 [h3 l3] m3 bhv_or
ar0 m0 k90 null null r0 null bhv_dff
ar1 m1 k180 null null r1 null bhv_dff
ar2 m2 k270 null null r2 null bhv_dff
ar3 m3 k90 null null r3 null bhv_dff
aout [r0 r1 r2 r3] [q0 q1 q2 q3] bhv_out
.ends tx_retime
