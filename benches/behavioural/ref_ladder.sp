* ref_ladder, behavioural stand-in: ref = code/64 * vdd/2
.subckt ref_ladder s0_0 s0_1 s0_2 s0_3 s0_4 s0_5 s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 ref0 ref1 ref2 vdd vss
br0 ref0 vss v = (v(s0_0)+2*v(s0_1)+4*v(s0_2)+8*v(s0_3)+16*v(s0_4)+32*v(s0_5))/128
br1 ref1 vss v = (v(s1_0)+2*v(s1_1)+4*v(s1_2)+8*v(s1_3)+16*v(s1_4)+32*v(s1_5))/128
br2 ref2 vss v = (v(s2_0)+2*v(s2_1)+4*v(s2_2)+8*v(s2_3)+16*v(s2_4)+32*v(s2_5))/128
.ends ref_ladder
