* tx_driver, behavioural stand-in: an ideal 50 ohm source of level*vdd/3
.subckt tx_driver msb lsb pu0_0 pu0_1 pu0_2 pu0_3 pu0_4 pu0_5 pu1_0 pu1_1 pu1_2 pu1_3 pu1_4 pu1_5
+ pu2_0 pu2_1 pu2_2 pu2_3 pu2_4 pu2_5 pu3_0 pu3_1 pu3_2 pu3_3 pu3_4 pu3_5
+ pd0_0 pd0_1 pd0_2 pd0_3 pd0_4 pd0_5 pd1_0 pd1_1 pd1_2 pd1_3 pd1_4 pd1_5
+ pd2_0 pd2_1 pd2_2 pd2_3 pd2_4 pd2_5 pd3_0 pd3_1 pd3_2 pd3_3 pd3_4 pd3_5 pad vdd vss
bth th vss v = (2*v(msb, vss) + v(lsb, vss))/3
rs th pad 50
.ends tx_driver
