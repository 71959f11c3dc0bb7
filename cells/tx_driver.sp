* tx_driver: PAM-4 voltage-mode driver, six pull-up and six pull-down legs

.subckt tx_driver msb lsb pu0_0 pu0_1 pu0_2 pu0_3 pu0_4 pu0_5 pu1_0 pu1_1 pu1_2 pu1_3 pu1_4 pu1_5 pu2_0 pu2_1 pu2_2 pu2_3 pu2_4 pu2_5 pu3_0 pu3_1 pu3_2 pu3_3 pu3_4 pu3_5
+ pd0_0 pd0_1 pd0_2 pd0_3 pd0_4 pd0_5 pd1_0 pd1_1 pd1_2 pd1_3 pd1_4 pd1_5 pd2_0 pd2_1 pd2_2 pd2_3 pd2_4 pd2_5 pd3_0 pd3_1 pd3_2 pd3_3 pd3_4 pd3_5 pad vdd vss
.param ajf=9.2e-16 pjf=6.8e-8

* lsb into the inner select lines l and lb, four selector gates a leg
* input stage, small to keep the lsb port light
Nnlx lx lsb vss vss nmos_lvt l=20n nfin=6 adej={6*ajf} asej={6*ajf} pdej={6*pjf} psej={6*pjf}
Nplx lx lsb vdd vdd pmos_lvt l=20n nfin=7 adej={7*ajf} asej={7*ajf} pdej={7*pjf} psej={7*pjf}
Nnla la lx vss vss nmos_lvt l=20n nfin=20 adej={20*ajf} asej={20*ajf} pdej={20*pjf} psej={20*pjf}
Npla la lx vdd vdd pmos_lvt l=20n nfin=26 adej={26*ajf} asej={26*ajf} pdej={26*pjf} psej={26*pjf}
* true line: two more inverters
Nnlt lt la vss vss nmos_lvt l=20n nfin=40 adej={40*ajf} asej={40*ajf} pdej={40*pjf} psej={40*pjf}
Nplt lt la vdd vdd pmos_lvt l=20n nfin=70 adej={70*ajf} asej={70*ajf} pdej={70*pjf} psej={70*pjf}
Nnl l lt vss vss nmos_lvt l=20n nfin=110 adej={110*ajf} asej={110*ajf} pdej={110*pjf} psej={110*pjf}
Npl l lt vdd vdd pmos_lvt l=20n nfin=140 adej={140*ajf} asej={140*ajf} pdej={140*pjf} psej={140*pjf}
* complement line: the pass gate stands in for one inverter delay so both lines cross together
Nnlg lg vdd la vss nmos_lvt l=20n nfin=30 adej={30*ajf} asej={30*ajf} pdej={30*pjf} psej={30*pjf}
Nplg lg vss la vdd pmos_lvt l=20n nfin=30 adej={30*ajf} asej={30*ajf} pdej={30*pjf} psej={30*pjf}
Nnlb lb lg vss vss nmos_lvt l=20n nfin=110 adej={110*ajf} asej={110*ajf} pdej={110*pjf} psej={110*pjf}
Nplb lb lg vdd vdd pmos_lvt l=20n nfin=108 adej={108*ajf} asej={108*ajf} pdej={108*pjf} psej={108*pjf}

* msb into the outer select lines m and mb, two selector gates a leg and a dummy load
* input stage, small to keep the msb port light
Nnmx mx msb vss vss nmos_lvt l=20n nfin=6 adej={6*ajf} asej={6*ajf} pdej={6*pjf} psej={6*pjf}
Npmx mx msb vdd vdd pmos_lvt l=20n nfin=7 adej={7*ajf} asej={7*ajf} pdej={7*pjf} psej={7*pjf}
Nnma ma mx vss vss nmos_lvt l=20n nfin=20 adej={20*ajf} asej={20*ajf} pdej={20*pjf} psej={20*pjf}
Npma ma mx vdd vdd pmos_lvt l=20n nfin=26 adej={26*ajf} asej={26*ajf} pdej={26*pjf} psej={26*pjf}
* true line: two more inverters
Nnmt mt ma vss vss nmos_lvt l=20n nfin=40 adej={40*ajf} asej={40*ajf} pdej={40*pjf} psej={40*pjf}
Npmt mt ma vdd vdd pmos_lvt l=20n nfin=70 adej={70*ajf} asej={70*ajf} pdej={70*pjf} psej={70*pjf}
Nnm m mt vss vss nmos_lvt l=20n nfin=110 adej={110*ajf} asej={110*ajf} pdej={110*pjf} psej={110*pjf}
Npm m mt vdd vdd pmos_lvt l=20n nfin=140 adej={140*ajf} asej={140*ajf} pdej={140*pjf} psej={140*pjf}
* complement line: the pass gate stands in for one inverter delay so both lines cross together
Nnmg mg vdd ma vss nmos_lvt l=20n nfin=30 adej={30*ajf} asej={30*ajf} pdej={30*pjf} psej={30*pjf}
Npmg mg vss ma vdd pmos_lvt l=20n nfin=30 adej={30*ajf} asej={30*ajf} pdej={30*pjf} psej={30*pjf}
Nnmb mb mg vss vss nmos_lvt l=20n nfin=110 adej={110*ajf} asej={110*ajf} pdej={110*pjf} psej={110*pjf}
Npmb mb mg vdd vdd pmos_lvt l=20n nfin=108 adej={108*ajf} asej={108*ajf} pdej={108*pjf} psej={108*pjf}
* gate load that brings each msb line to the lsb lines' load, so the two chains can be the same;
* a little over, so the msb lines cross about 1.5 ps after the lsb lines
Nnmc vss m vss vss nmos_lvt l=20n nfin=500 adej={500*ajf} asej={500*ajf} pdej={500*pjf} psej={500*pjf}
Npmc vdd m vdd vdd pmos_lvt l=20n nfin=500 adej={500*ajf} asej={500*ajf} pdej={500*pjf} psej={500*pjf}
Nnmbc vss mb vss vss nmos_lvt l=20n nfin=500 adej={500*ajf} asej={500*ajf} pdej={500*pjf} psej={500*pjf}
Npmbc vdd mb vdd vdd pmos_lvt l=20n nfin=500 adej={500*ajf} asej={500*ajf} pdej={500*pjf} psej={500*pjf}

* legs: lsb is the inner select everywhere, the pull-down legs take the pull-down codes
xpu0 l lb m mb pu0_0 pu1_0 pu2_0 pu3_0 pad vdd vss tx_leg weight=1
xpu1 l lb m mb pu0_1 pu1_1 pu2_1 pu3_1 pad vdd vss tx_leg weight=2
xpu2 l lb m mb pu0_2 pu1_2 pu2_2 pu3_2 pad vdd vss tx_leg weight=4
xpu3 l lb m mb pu0_3 pu1_3 pu2_3 pu3_3 pad vdd vss tx_leg weight=8
xpu4 l lb m mb pu0_4 pu1_4 pu2_4 pu3_4 pad vdd vss tx_leg weight=16
xpu5 l lb m mb pu0_5 pu1_5 pu2_5 pu3_5 pad vdd vss tx_leg weight=32
xpd0 l lb m mb pd0_0 pd1_0 pd2_0 pd3_0 pad vdd vss tx_leg_down weight=1
xpd1 l lb m mb pd0_1 pd1_1 pd2_1 pd3_1 pad vdd vss tx_leg_down weight=2
xpd2 l lb m mb pd0_2 pd1_2 pd2_2 pd3_2 pad vdd vss tx_leg_down weight=4
xpd3 l lb m mb pd0_3 pd1_3 pd2_3 pd3_3 pad vdd vss tx_leg_down weight=8
xpd4 l lb m mb pd0_4 pd1_4 pd2_4 pd3_4 pad vdd vss tx_leg_down weight=16
xpd5 l lb m mb pd0_5 pd1_5 pd2_5 pd3_5 pad vdd vss tx_leg_down weight=32

Cw_lx lx vss {0.15f*wire}
Cw_la la vss {0.15f*wire}
Cw_lt lt vss {0.15f*wire}
Cw_lg lg vss {0.15f*wire}
Cw_l l vss {0.15f*wire}
Cw_lb lb vss {0.15f*wire}
Cw_mx mx vss {0.15f*wire}
Cw_ma ma vss {0.15f*wire}
Cw_mt mt vss {0.15f*wire}
Cw_mg mg vss {0.15f*wire}
Cw_m m vss {0.15f*wire}
Cw_mb mb vss {0.15f*wire}
.ends tx_driver
