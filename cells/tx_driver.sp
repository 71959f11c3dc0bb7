* tx_driver: PAM-4 voltage-mode driver, six pull-up and six pull-down legs

.subckt tx_driver msb lsb pu0_0 pu0_1 pu0_2 pu0_3 pu0_4 pu0_5 pu1_0 pu1_1 pu1_2 pu1_3 pu1_4 pu1_5 pu2_0 pu2_1 pu2_2 pu2_3 pu2_4 pu2_5 pu3_0 pu3_1 pu3_2 pu3_3 pu3_4 pu3_5
+ pd0_0 pd0_1 pd0_2 pd0_3 pd0_4 pd0_5 pd1_0 pd1_1 pd1_2 pd1_3 pd1_4 pd1_5 pd2_0 pd2_1 pd2_2 pd2_3 pd2_4 pd2_5 pd3_0 pd3_1 pd3_2 pd3_3 pd3_4 pd3_5 pad vdd vss
.param ajf=9.2e-16 pjf=6.8e-8

* msb into m and mb, which cross together
* input stage kept small so the port takes 0.75 fF
Nnmx mx msb vss vss nmos_lvt l=20n nfin=6 adej={6*ajf} asej={6*ajf} pdej={6*pjf} psej={6*pjf}
Npmx mx msb vdd vdd pmos_lvt l=20n nfin=7 adej={7*ajf} asej={7*ajf} pdej={7*pjf} psej={7*pjf}
Nnma ma mx vss vss nmos_lvt l=20n nfin=28 adej={28*ajf} asej={28*ajf} pdej={28*pjf} psej={28*pjf}
Npma ma mx vdd vdd pmos_lvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}
* true line: two inverters, 60:75 into two nand and two nor inputs (408 fins)
Nnmt mt ma vss vss nmos_lvt l=20n nfin=20 adej={20*ajf} asej={20*ajf} pdej={20*pjf} psej={20*pjf}
Npmt mt ma vdd vdd pmos_lvt l=20n nfin=28 adej={28*ajf} asej={28*ajf} pdej={28*pjf} psej={28*pjf}
Nnm m mt vss vss nmos_lvt l=20n nfin=60 adej={60*ajf} asej={60*ajf} pdej={60*pjf} psej={60*pjf}
Npm m mt vdd vdd pmos_lvt l=20n nfin=75 adej={75*ajf} asej={75*ajf} pdej={75*pjf} psej={75*pjf}
* complement line: the pass gate stands in for one inverter delay. At 14 fins the complement
* crosses within 1 ps of the true line at tt, where 24 fins left it 3 ps early.
Nnmg mg vdd ma vss nmos_lvt l=20n nfin=14 adej={14*ajf} asej={14*ajf} pdej={14*pjf} psej={14*pjf}
Npmg mg vss ma vdd pmos_lvt l=20n nfin=14 adej={14*ajf} asej={14*ajf} pdej={14*pjf} psej={14*pjf}
Nnmb mb mg vss vss nmos_lvt l=20n nfin=60 adej={60*ajf} asej={60*ajf} pdej={60*pjf} psej={60*pjf}
Npmb mb mg vdd vdd pmos_lvt l=20n nfin=75 adej={75*ajf} asej={75*ajf} pdej={75*pjf} psej={75*pjf}

* lsb into l and lb, which cross together
Nnlx lx lsb vss vss nmos_lvt l=20n nfin=6 adej={6*ajf} asej={6*ajf} pdej={6*pjf} psej={6*pjf}
Nplx lx lsb vdd vdd pmos_lvt l=20n nfin=7 adej={7*ajf} asej={7*ajf} pdej={7*pjf} psej={7*pjf}
Nnla la lx vss vss nmos_lvt l=20n nfin=28 adej={28*ajf} asej={28*ajf} pdej={28*pjf} psej={28*pjf}
Npla la lx vdd vdd pmos_lvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}
Nnlt lt la vss vss nmos_lvt l=20n nfin=20 adej={20*ajf} asej={20*ajf} pdej={20*pjf} psej={20*pjf}
Nplt lt la vdd vdd pmos_lvt l=20n nfin=28 adej={28*ajf} asej={28*ajf} pdej={28*pjf} psej={28*pjf}
Nnl l lt vss vss nmos_lvt l=20n nfin=60 adej={60*ajf} asej={60*ajf} pdej={60*pjf} psej={60*pjf}
Npl l lt vdd vdd pmos_lvt l=20n nfin=75 adej={75*ajf} asej={75*ajf} pdej={75*pjf} psej={75*pjf}
Nnlg lg vdd la vss nmos_lvt l=20n nfin=14 adej={14*ajf} asej={14*ajf} pdej={14*pjf} psej={14*pjf}
Nplg lg vss la vdd pmos_lvt l=20n nfin=14 adej={14*ajf} asej={14*ajf} pdej={14*pjf} psej={14*pjf}
Nnlb lb lg vss vss nmos_lvt l=20n nfin=60 adej={60*ajf} asej={60*ajf} pdej={60*pjf} psej={60*pjf}
Nplb lb lg vdd vdd pmos_lvt l=20n nfin=75 adej={75*ajf} asej={75*ajf} pdej={75*pjf} psej={75*pjf}

* level decoder: level k and its complement levelkb are each one gate and one inverter from m, mb,
* l and lb. Each nand and nor is two stacks with the inputs in both orders, so an msb edge and an
* lsb edge see the same gate. The nand takes every true input and the nor every complement, so the
* four select lines carry the same load.
* nand 24:36 and inverter 46:44 drive the level line (264 fins), nor 32:44 and inverter 56:100 the
* complement line (390 fins), sized so levelkb falls within 1.5 ps of levelk rising
* level 0
Nnand0a nand0 mb nand0x vss nmos_lvt l=20n nfin=24 adej={24*ajf} asej={24*ajf} pdej={24*pjf} psej={24*pjf}
Nnand0b nand0x lb vss vss nmos_lvt l=20n nfin=24 adej={24*ajf} asej={24*ajf} pdej={24*pjf} psej={24*pjf}
Nnand0c nand0 lb nand0y vss nmos_lvt l=20n nfin=24 adej={24*ajf} asej={24*ajf} pdej={24*pjf} psej={24*pjf}
Nnand0d nand0y mb vss vss nmos_lvt l=20n nfin=24 adej={24*ajf} asej={24*ajf} pdej={24*pjf} psej={24*pjf}
Npnand0a nand0 mb vdd vdd pmos_lvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}
Npnand0b nand0 lb vdd vdd pmos_lvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}
Nnlevel0 level0 nand0 vss vss nmos_lvt l=20n nfin=46 adej={46*ajf} asej={46*ajf} pdej={46*pjf} psej={46*pjf}
Nplevel0 level0 nand0 vdd vdd pmos_lvt l=20n nfin=44 adej={44*ajf} asej={44*ajf} pdej={44*pjf} psej={44*pjf}
Nnnor0a nor0 m vss vss nmos_lvt l=20n nfin=32 adej={32*ajf} asej={32*ajf} pdej={32*pjf} psej={32*pjf}
Nnnor0b nor0 l vss vss nmos_lvt l=20n nfin=32 adej={32*ajf} asej={32*ajf} pdej={32*pjf} psej={32*pjf}
Npnor0a nor0 m nor0x vdd pmos_lvt l=20n nfin=44 adej={44*ajf} asej={44*ajf} pdej={44*pjf} psej={44*pjf}
Npnor0b nor0x l vdd vdd pmos_lvt l=20n nfin=44 adej={44*ajf} asej={44*ajf} pdej={44*pjf} psej={44*pjf}
Npnor0c nor0 l nor0y vdd pmos_lvt l=20n nfin=44 adej={44*ajf} asej={44*ajf} pdej={44*pjf} psej={44*pjf}
Npnor0d nor0y m vdd vdd pmos_lvt l=20n nfin=44 adej={44*ajf} asej={44*ajf} pdej={44*pjf} psej={44*pjf}
Nnlevel0b level0b nor0 vss vss nmos_lvt l=20n nfin=56 adej={56*ajf} asej={56*ajf} pdej={56*pjf} psej={56*pjf}
Nplevel0b level0b nor0 vdd vdd pmos_lvt l=20n nfin=100 adej={100*ajf} asej={100*ajf} pdej={100*pjf} psej={100*pjf}

* level 1
Nnand1a nand1 mb nand1x vss nmos_lvt l=20n nfin=24 adej={24*ajf} asej={24*ajf} pdej={24*pjf} psej={24*pjf}
Nnand1b nand1x l vss vss nmos_lvt l=20n nfin=24 adej={24*ajf} asej={24*ajf} pdej={24*pjf} psej={24*pjf}
Nnand1c nand1 l nand1y vss nmos_lvt l=20n nfin=24 adej={24*ajf} asej={24*ajf} pdej={24*pjf} psej={24*pjf}
Nnand1d nand1y mb vss vss nmos_lvt l=20n nfin=24 adej={24*ajf} asej={24*ajf} pdej={24*pjf} psej={24*pjf}
Npnand1a nand1 mb vdd vdd pmos_lvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}
Npnand1b nand1 l vdd vdd pmos_lvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}
Nnlevel1 level1 nand1 vss vss nmos_lvt l=20n nfin=46 adej={46*ajf} asej={46*ajf} pdej={46*pjf} psej={46*pjf}
Nplevel1 level1 nand1 vdd vdd pmos_lvt l=20n nfin=44 adej={44*ajf} asej={44*ajf} pdej={44*pjf} psej={44*pjf}
Nnnor1a nor1 m vss vss nmos_lvt l=20n nfin=32 adej={32*ajf} asej={32*ajf} pdej={32*pjf} psej={32*pjf}
Nnnor1b nor1 lb vss vss nmos_lvt l=20n nfin=32 adej={32*ajf} asej={32*ajf} pdej={32*pjf} psej={32*pjf}
Npnor1a nor1 m nor1x vdd pmos_lvt l=20n nfin=44 adej={44*ajf} asej={44*ajf} pdej={44*pjf} psej={44*pjf}
Npnor1b nor1x lb vdd vdd pmos_lvt l=20n nfin=44 adej={44*ajf} asej={44*ajf} pdej={44*pjf} psej={44*pjf}
Npnor1c nor1 lb nor1y vdd pmos_lvt l=20n nfin=44 adej={44*ajf} asej={44*ajf} pdej={44*pjf} psej={44*pjf}
Npnor1d nor1y m vdd vdd pmos_lvt l=20n nfin=44 adej={44*ajf} asej={44*ajf} pdej={44*pjf} psej={44*pjf}
Nnlevel1b level1b nor1 vss vss nmos_lvt l=20n nfin=56 adej={56*ajf} asej={56*ajf} pdej={56*pjf} psej={56*pjf}
Nplevel1b level1b nor1 vdd vdd pmos_lvt l=20n nfin=100 adej={100*ajf} asej={100*ajf} pdej={100*pjf} psej={100*pjf}

* level 2
Nnand2a nand2 m nand2x vss nmos_lvt l=20n nfin=24 adej={24*ajf} asej={24*ajf} pdej={24*pjf} psej={24*pjf}
Nnand2b nand2x lb vss vss nmos_lvt l=20n nfin=24 adej={24*ajf} asej={24*ajf} pdej={24*pjf} psej={24*pjf}
Nnand2c nand2 lb nand2y vss nmos_lvt l=20n nfin=24 adej={24*ajf} asej={24*ajf} pdej={24*pjf} psej={24*pjf}
Nnand2d nand2y m vss vss nmos_lvt l=20n nfin=24 adej={24*ajf} asej={24*ajf} pdej={24*pjf} psej={24*pjf}
Npnand2a nand2 m vdd vdd pmos_lvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}
Npnand2b nand2 lb vdd vdd pmos_lvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}
Nnlevel2 level2 nand2 vss vss nmos_lvt l=20n nfin=46 adej={46*ajf} asej={46*ajf} pdej={46*pjf} psej={46*pjf}
Nplevel2 level2 nand2 vdd vdd pmos_lvt l=20n nfin=44 adej={44*ajf} asej={44*ajf} pdej={44*pjf} psej={44*pjf}
Nnnor2a nor2 mb vss vss nmos_lvt l=20n nfin=32 adej={32*ajf} asej={32*ajf} pdej={32*pjf} psej={32*pjf}
Nnnor2b nor2 l vss vss nmos_lvt l=20n nfin=32 adej={32*ajf} asej={32*ajf} pdej={32*pjf} psej={32*pjf}
Npnor2a nor2 mb nor2x vdd pmos_lvt l=20n nfin=44 adej={44*ajf} asej={44*ajf} pdej={44*pjf} psej={44*pjf}
Npnor2b nor2x l vdd vdd pmos_lvt l=20n nfin=44 adej={44*ajf} asej={44*ajf} pdej={44*pjf} psej={44*pjf}
Npnor2c nor2 l nor2y vdd pmos_lvt l=20n nfin=44 adej={44*ajf} asej={44*ajf} pdej={44*pjf} psej={44*pjf}
Npnor2d nor2y mb vdd vdd pmos_lvt l=20n nfin=44 adej={44*ajf} asej={44*ajf} pdej={44*pjf} psej={44*pjf}
Nnlevel2b level2b nor2 vss vss nmos_lvt l=20n nfin=56 adej={56*ajf} asej={56*ajf} pdej={56*pjf} psej={56*pjf}
Nplevel2b level2b nor2 vdd vdd pmos_lvt l=20n nfin=100 adej={100*ajf} asej={100*ajf} pdej={100*pjf} psej={100*pjf}

* level 3
Nnand3a nand3 m nand3x vss nmos_lvt l=20n nfin=24 adej={24*ajf} asej={24*ajf} pdej={24*pjf} psej={24*pjf}
Nnand3b nand3x l vss vss nmos_lvt l=20n nfin=24 adej={24*ajf} asej={24*ajf} pdej={24*pjf} psej={24*pjf}
Nnand3c nand3 l nand3y vss nmos_lvt l=20n nfin=24 adej={24*ajf} asej={24*ajf} pdej={24*pjf} psej={24*pjf}
Nnand3d nand3y m vss vss nmos_lvt l=20n nfin=24 adej={24*ajf} asej={24*ajf} pdej={24*pjf} psej={24*pjf}
Npnand3a nand3 m vdd vdd pmos_lvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}
Npnand3b nand3 l vdd vdd pmos_lvt l=20n nfin=36 adej={36*ajf} asej={36*ajf} pdej={36*pjf} psej={36*pjf}
Nnlevel3 level3 nand3 vss vss nmos_lvt l=20n nfin=46 adej={46*ajf} asej={46*ajf} pdej={46*pjf} psej={46*pjf}
Nplevel3 level3 nand3 vdd vdd pmos_lvt l=20n nfin=44 adej={44*ajf} asej={44*ajf} pdej={44*pjf} psej={44*pjf}
Nnnor3a nor3 mb vss vss nmos_lvt l=20n nfin=32 adej={32*ajf} asej={32*ajf} pdej={32*pjf} psej={32*pjf}
Nnnor3b nor3 lb vss vss nmos_lvt l=20n nfin=32 adej={32*ajf} asej={32*ajf} pdej={32*pjf} psej={32*pjf}
Npnor3a nor3 mb nor3x vdd pmos_lvt l=20n nfin=44 adej={44*ajf} asej={44*ajf} pdej={44*pjf} psej={44*pjf}
Npnor3b nor3x lb vdd vdd pmos_lvt l=20n nfin=44 adej={44*ajf} asej={44*ajf} pdej={44*pjf} psej={44*pjf}
Npnor3c nor3 lb nor3y vdd pmos_lvt l=20n nfin=44 adej={44*ajf} asej={44*ajf} pdej={44*pjf} psej={44*pjf}
Npnor3d nor3y mb vdd vdd pmos_lvt l=20n nfin=44 adej={44*ajf} asej={44*ajf} pdej={44*pjf} psej={44*pjf}
Nnlevel3b level3b nor3 vss vss nmos_lvt l=20n nfin=56 adej={56*ajf} asej={56*ajf} pdej={56*pjf} psej={56*pjf}
Nplevel3b level3b nor3 vdd vdd pmos_lvt l=20n nfin=100 adej={100*ajf} asej={100*ajf} pdej={100*pjf} psej={100*pjf}

* legs
xpu0 level0 level1 level2 level3 level0b level1b level2b level3b pu0_0 pu1_0 pu2_0 pu3_0 pad vdd vss tx_leg weight=1
xpu1 level0 level1 level2 level3 level0b level1b level2b level3b pu0_1 pu1_1 pu2_1 pu3_1 pad vdd vss tx_leg weight=2
xpu2 level0 level1 level2 level3 level0b level1b level2b level3b pu0_2 pu1_2 pu2_2 pu3_2 pad vdd vss tx_leg weight=4
xpu3 level0 level1 level2 level3 level0b level1b level2b level3b pu0_3 pu1_3 pu2_3 pu3_3 pad vdd vss tx_leg weight=8
xpu4 level0 level1 level2 level3 level0b level1b level2b level3b pu0_4 pu1_4 pu2_4 pu3_4 pad vdd vss tx_leg weight=16
xpu5 level0 level1 level2 level3 level0b level1b level2b level3b pu0_5 pu1_5 pu2_5 pu3_5 pad vdd vss tx_leg weight=32
xpd0 level0 level1 level2 level3 level0b level1b level2b level3b pd0_0 pd1_0 pd2_0 pd3_0 pad vdd vss tx_leg_down weight=1
xpd1 level0 level1 level2 level3 level0b level1b level2b level3b pd0_1 pd1_1 pd2_1 pd3_1 pad vdd vss tx_leg_down weight=2
xpd2 level0 level1 level2 level3 level0b level1b level2b level3b pd0_2 pd1_2 pd2_2 pd3_2 pad vdd vss tx_leg_down weight=4
xpd3 level0 level1 level2 level3 level0b level1b level2b level3b pd0_3 pd1_3 pd2_3 pd3_3 pad vdd vss tx_leg_down weight=8
xpd4 level0 level1 level2 level3 level0b level1b level2b level3b pd0_4 pd1_4 pd2_4 pd3_4 pad vdd vss tx_leg_down weight=16
xpd5 level0 level1 level2 level3 level0b level1b level2b level3b pd0_5 pd1_5 pd2_5 pd3_5 pad vdd vss tx_leg_down weight=32

* supply decoupling, ideal as ASAP7 has no capacitor device: 200 pF holds vdd within 1 % (7 mV)
* for one UI of the 17 mA supply step that follows a 3-to-0 or 2-to-1 symbol
Cdecap vdd vss {200p*cscale}

Cw_mx mx vss {0.15f*wire}
Cw_ma ma vss {0.15f*wire}
Cw_mt mt vss {0.15f*wire}
Cw_m m vss {0.15f*wire}
Cw_mg mg vss {0.15f*wire}
Cw_mb mb vss {0.15f*wire}
Cw_lx lx vss {0.15f*wire}
Cw_la la vss {0.15f*wire}
Cw_lt lt vss {0.15f*wire}
Cw_l l vss {0.15f*wire}
Cw_lg lg vss {0.15f*wire}
Cw_lb lb vss {0.15f*wire}
Cw_nand0 nand0 vss {0.15f*wire}
Cw_nand0x nand0x vss {0.15f*wire}
Cw_nand0y nand0y vss {0.15f*wire}
Cw_level0 level0 vss {0.15f*wire}
Cw_nor0 nor0 vss {0.15f*wire}
Cw_nor0x nor0x vss {0.15f*wire}
Cw_nor0y nor0y vss {0.15f*wire}
Cw_level0b level0b vss {0.15f*wire}
Cw_nand1 nand1 vss {0.15f*wire}
Cw_nand1x nand1x vss {0.15f*wire}
Cw_nand1y nand1y vss {0.15f*wire}
Cw_level1 level1 vss {0.15f*wire}
Cw_nor1 nor1 vss {0.15f*wire}
Cw_nor1x nor1x vss {0.15f*wire}
Cw_nor1y nor1y vss {0.15f*wire}
Cw_level1b level1b vss {0.15f*wire}
Cw_nand2 nand2 vss {0.15f*wire}
Cw_nand2x nand2x vss {0.15f*wire}
Cw_nand2y nand2y vss {0.15f*wire}
Cw_level2 level2 vss {0.15f*wire}
Cw_nor2 nor2 vss {0.15f*wire}
Cw_nor2x nor2x vss {0.15f*wire}
Cw_nor2y nor2y vss {0.15f*wire}
Cw_level2b level2b vss {0.15f*wire}
Cw_nand3 nand3 vss {0.15f*wire}
Cw_nand3x nand3x vss {0.15f*wire}
Cw_nand3y nand3y vss {0.15f*wire}
Cw_level3 level3 vss {0.15f*wire}
Cw_nor3 nor3 vss {0.15f*wire}
Cw_nor3x nor3x vss {0.15f*wire}
Cw_nor3y nor3y vss {0.15f*wire}
Cw_level3b level3b vss {0.15f*wire}
.ends tx_driver
