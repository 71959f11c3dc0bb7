* tx_driver: PAM-4 voltage-mode driver

.subckt tx_driver msb lsb pu0_0 pu0_1 pu0_2 pu0_3 pu0_4 pu0_5 pu1_0 pu1_1 pu1_2 pu1_3 pu1_4 pu1_5 pu2_0 pu2_1 pu2_2 pu2_3 pu2_4 pu2_5 pu3_0 pu3_1 pu3_2 pu3_3 pu3_4 pu3_5 pd0_0 pd0_1 pd0_2 pd0_3 pd0_4 pd0_5 pd1_0 pd1_1 pd1_2 pd1_3 pd1_4 pd1_5 pd2_0 pd2_1 pd2_2 pd2_3 pd2_4 pd2_5 pd3_0 pd3_1 pd3_2 pd3_3 pd3_4 pd3_5 pad vdd vss
.param ajf=9.2e-16 pjf=6.8e-8

Nnmn mn msb vss vss nmos_lvt l=20n nfin={6} adej={6*ajf} asej={6*ajf} pdej={6*pjf} psej={6*pjf}
Npmn mn msb vdd vdd pmos_lvt l=20n nfin={6} adej={6*ajf} asej={6*ajf} pdej={6*pjf} psej={6*pjf}
Nnmd md vdd mn vss nmos_lvt l=20n nfin={3} adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf}
Npmd md vss mn vdd pmos_lvt l=20n nfin={3} adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf}
Nnmp mp mn vss vss nmos_lvt l=20n nfin={3} adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf}
Npmp mp mn vdd vdd pmos_lvt l=20n nfin={3} adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf}
Nnm m md vss vss nmos_lvt l=20n nfin={10} adej={10*ajf} asej={10*ajf} pdej={10*pjf} psej={10*pjf}
Npm m md vdd vdd pmos_lvt l=20n nfin={10} adej={10*ajf} asej={10*ajf} pdej={10*pjf} psej={10*pjf}
Nnmb mb mp vss vss nmos_lvt l=20n nfin={10} adej={10*ajf} asej={10*ajf} pdej={10*pjf} psej={10*pjf}
Npmb mb mp vdd vdd pmos_lvt l=20n nfin={10} adej={10*ajf} asej={10*ajf} pdej={10*pjf} psej={10*pjf}

Nnln ln lsb vss vss nmos_lvt l=20n nfin={6} adej={6*ajf} asej={6*ajf} pdej={6*pjf} psej={6*pjf}
Npln ln lsb vdd vdd pmos_lvt l=20n nfin={6} adej={6*ajf} asej={6*ajf} pdej={6*pjf} psej={6*pjf}
Nnld ld vdd ln vss nmos_lvt l=20n nfin={3} adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf}
Npld ld vss ln vdd pmos_lvt l=20n nfin={3} adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf}
Nnlp lp ln vss vss nmos_lvt l=20n nfin={3} adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf}
Nplp lp ln vdd vdd pmos_lvt l=20n nfin={3} adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf}
Nnl l ld vss vss nmos_lvt l=20n nfin={24} adej={24*ajf} asej={24*ajf} pdej={24*pjf} psej={24*pjf}
Npl l ld vdd vdd pmos_lvt l=20n nfin={24} adej={24*ajf} asej={24*ajf} pdej={24*pjf} psej={24*pjf}
Nnlb lb lp vss vss nmos_lvt l=20n nfin={24} adej={24*ajf} asej={24*ajf} pdej={24*pjf} psej={24*pjf}
Nplb lb lp vdd vdd pmos_lvt l=20n nfin={24} adej={24*ajf} asej={24*ajf} pdej={24*pjf} psej={24*pjf}

xpu0 l lb m mb pu0_0 pu1_0 pu2_0 pu3_0 pad vdd vss tx_leg weight=1 up=1
xpu1 l lb m mb pu0_1 pu1_1 pu2_1 pu3_1 pad vdd vss tx_leg weight=2 up=1
xpu2 l lb m mb pu0_2 pu1_2 pu2_2 pu3_2 pad vdd vss tx_leg weight=4 up=1
xpu3 l lb m mb pu0_3 pu1_3 pu2_3 pu3_3 pad vdd vss tx_leg weight=8 up=1
xpu4 l lb m mb pu0_4 pu1_4 pu2_4 pu3_4 pad vdd vss tx_leg weight=16 up=1
xpu5 l lb m mb pu0_5 pu1_5 pu2_5 pu3_5 pad vdd vss tx_leg weight=32 up=1
xpd0 l lb m mb pd0_0 pd1_0 pd2_0 pd3_0 pad vdd vss tx_leg weight=1 up=0
xpd1 l lb m mb pd0_1 pd1_1 pd2_1 pd3_1 pad vdd vss tx_leg weight=2 up=0
xpd2 l lb m mb pd0_2 pd1_2 pd2_2 pd3_2 pad vdd vss tx_leg weight=4 up=0
xpd3 l lb m mb pd0_3 pd1_3 pd2_3 pd3_3 pad vdd vss tx_leg weight=8 up=0
xpd4 l lb m mb pd0_4 pd1_4 pd2_4 pd3_4 pad vdd vss tx_leg weight=16 up=0
xpd5 l lb m mb pd0_5 pd1_5 pd2_5 pd3_5 pad vdd vss tx_leg weight=32 up=0

Cw_mn mn vss {0.15f*wire}
Cw_md md vss {0.15f*wire}
Cw_mp mp vss {0.15f*wire}
Cw_m m vss {0.15f*wire}
Cw_mb mb vss {0.15f*wire}
Cw_ln ln vss {0.15f*wire}
Cw_ld ld vss {0.15f*wire}
Cw_lp lp vss {0.15f*wire}
Cw_l l vss {0.15f*wire}
Cw_lb lb vss {0.15f*wire}
.ends tx_driver
