* clk_div: receive word clocks, the divided pair on ck for interleave 1 and its copy retimed on ckb for interleave 0

.subckt clk_div ck ckb ck3_0 ck1p5_0 ck3_1 ck1p5_1 vdd vss
.param ajf=9.2e-16 pjf=6.8e-8

* half: TSPC toggle flop on ck, it toggles on every rising edge of ck
* The clocked device of the first and last stage sits next to the output node, so the stack node
* cannot dump its charge into a floating output while the clock holds the stage off. Every flop below
* is built the same way.
Nhalf_in_p half_in_stack half vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nhalf_in_clock_p half_in ck half_in_stack vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nhalf_in_n half_in half vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nhalf_eval_p half_eval ck vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: precharges the 4-fin output stage
Nhalf_eval_n half_eval half_in half_eval_stack vss nmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: stacked, into the 4-fin output stage
Nhalf_eval_clock_n half_eval_stack ck vss vss nmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: stacked, into the 4-fin output stage
Nhalf_p half half_eval vdd vdd pmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf} $ 4 fins: drives ck3_1, the clock of quarter and the copy on ckb
Nhalf_clock_n half ck half_stack vss nmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf} $ 4 fins: stacked pull-down of the same load
Nhalf_n half_stack half_eval vss vss nmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf} $ 4 fins: stacked pull-down of the same load

* ck3_1 buffer
Nck3_1_p ck3_1 half vdd vdd pmos_lvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf} $ 3 fins: 15 ps slew at ss into three deserialisers
Nck3_1_n ck3_1 half vss vss nmos_lvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf} $ 3 fins: same load

* quarter: TSPC toggle flop clocked by half, it toggles where ck3_1 falls
Nquarter_in_p quarter_in_stack quarter vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nquarter_in_clock_p quarter_in half quarter_in_stack vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nquarter_in_n quarter_in quarter vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nquarter_eval_p quarter_eval half vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: precharges the 4-fin output stage
Nquarter_eval_n quarter_eval quarter_in quarter_eval_stack vss nmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: stacked, into the 4-fin output stage
Nquarter_eval_clock_n quarter_eval_stack half vss vss nmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: stacked, into the 4-fin output stage
Nquarter_p quarter quarter_eval vdd vdd pmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf} $ 4 fins: drives the 8-fin ck1p5_1 buffer and the copy on ckb
Nquarter_clock_n quarter half quarter_stack vss nmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf} $ 4 fins: stacked pull-down of the same load
Nquarter_n quarter_stack quarter_eval vss vss nmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf} $ 4 fins: stacked pull-down of the same load

* ck1p5_1 buffer
Nck1p5_1_p ck1p5_1 quarter vdd vdd pmos_lvt l=20n nfin=8 adej={8*ajf} asej={8*ajf} pdej={8*pjf} psej={8*pjf} $ 8 fins: 15 ps slew at ss into three deserialisers
Nck1p5_1_n ck1p5_1 quarter vss vss nmos_lvt l=20n nfin=8 adej={8*ajf} asej={8*ajf} pdej={8*pjf} psej={8*pjf} $ 8 fins: same load

* retimed_half: TSPC flop on ckb that samples half half a ck period after half has settled, so ck3_0
* leads ck3_1 by half a ck period whatever state half started in
Nretimed_half_in_p retimed_half_in_stack half vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nretimed_half_in_clock_p retimed_half_in ckb retimed_half_in_stack vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nretimed_half_in_n retimed_half_in half vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nretimed_half_eval_p retimed_half_eval ckb vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: precharges the 3-fin output stage
Nretimed_half_eval_n retimed_half_eval retimed_half_in retimed_half_eval_stack vss nmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: stacked, into the 3-fin output stage
Nretimed_half_eval_clock_n retimed_half_eval_stack ckb vss vss nmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: stacked, into the 3-fin output stage
Nretimed_half_p retimed_half retimed_half_eval vdd vdd pmos_lvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf} $ 3 fins: drives ck3_0 and the clock of retimed_quarter
Nretimed_half_clock_n retimed_half ckb retimed_half_stack vss nmos_lvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf} $ 3 fins: stacked pull-down of the same load
Nretimed_half_n retimed_half_stack retimed_half_eval vss vss nmos_lvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf} $ 3 fins: stacked pull-down of the same load

* ck3_0 buffer
Nck3_0_p ck3_0 retimed_half vdd vdd pmos_lvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf} $ 3 fins: 15 ps slew at ss into three deserialisers
Nck3_0_n ck3_0 retimed_half vss vss nmos_lvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf} $ 3 fins: same load

* retimed_quarter: TSPC flop clocked by retimed_half, where ck3_0 falls. It samples quarter in the
* middle of its two ck periods, so ck1p5_0 leads ck1p5_1 by half a ck period.
Nretimed_quarter_in_p retimed_quarter_in_stack quarter vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nretimed_quarter_in_clock_p retimed_quarter_in retimed_half retimed_quarter_in_stack vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nretimed_quarter_in_n retimed_quarter_in quarter vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nretimed_quarter_eval_p retimed_quarter_eval retimed_half vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: precharges the 4-fin output stage
Nretimed_quarter_eval_n retimed_quarter_eval retimed_quarter_in retimed_quarter_eval_stack vss nmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: stacked, into the 4-fin output stage
Nretimed_quarter_eval_clock_n retimed_quarter_eval_stack retimed_half vss vss nmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: stacked, into the 4-fin output stage
Nretimed_quarter_p retimed_quarter retimed_quarter_eval vdd vdd pmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf} $ 4 fins: drives the 11-fin ck1p5_0 buffer
Nretimed_quarter_clock_n retimed_quarter retimed_half retimed_quarter_stack vss nmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf} $ 4 fins: stacked pull-down of the same load
Nretimed_quarter_n retimed_quarter_stack retimed_quarter_eval vss vss nmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf} $ 4 fins: stacked pull-down of the same load

* ck1p5_0 buffer
Nck1p5_0_p ck1p5_0 retimed_quarter vdd vdd pmos_lvt l=20n nfin=11 adej={11*ajf} asej={11*ajf} pdej={11*pjf} psej={11*pjf} $ 11 fins: 15 ps slew at ss into three deserialisers and the 2 fF word clock
Nck1p5_0_n ck1p5_0 retimed_quarter vss vss nmos_lvt l=20n nfin=11 adej={11*ajf} asej={11*ajf} pdej={11*pjf} psej={11*pjf} $ 11 fins: same load

* wire loads
Cw_half_in_stack half_in_stack vss {0.15f*wire}
Cw_half_in half_in vss {0.15f*wire}
Cw_half_eval half_eval vss {0.15f*wire}
Cw_half_eval_stack half_eval_stack vss {0.15f*wire}
Cw_half half vss {0.15f*wire}
Cw_half_stack half_stack vss {0.15f*wire}
Cw_quarter_in_stack quarter_in_stack vss {0.15f*wire}
Cw_quarter_in quarter_in vss {0.15f*wire}
Cw_quarter_eval quarter_eval vss {0.15f*wire}
Cw_quarter_eval_stack quarter_eval_stack vss {0.15f*wire}
Cw_quarter quarter vss {0.15f*wire}
Cw_quarter_stack quarter_stack vss {0.15f*wire}
Cw_retimed_half_in_stack retimed_half_in_stack vss {0.15f*wire}
Cw_retimed_half_in retimed_half_in vss {0.15f*wire}
Cw_retimed_half_eval retimed_half_eval vss {0.15f*wire}
Cw_retimed_half_eval_stack retimed_half_eval_stack vss {0.15f*wire}
Cw_retimed_half retimed_half vss {0.15f*wire}
Cw_retimed_half_stack retimed_half_stack vss {0.15f*wire}
Cw_retimed_quarter_in_stack retimed_quarter_in_stack vss {0.15f*wire}
Cw_retimed_quarter_in retimed_quarter_in vss {0.15f*wire}
Cw_retimed_quarter_eval retimed_quarter_eval vss {0.15f*wire}
Cw_retimed_quarter_eval_stack retimed_quarter_eval_stack vss {0.15f*wire}
Cw_retimed_quarter retimed_quarter vss {0.15f*wire}
Cw_retimed_quarter_stack retimed_quarter_stack vss {0.15f*wire}
.ends clk_div
