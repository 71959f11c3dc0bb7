* clk_div: receive clock divider, ck3 = ck/2 and ck1p5 = ck/4

.subckt clk_div ck ck3 ck1p5 vdd vss
.param ajf=9.2e-16 pjf=6.8e-8

* half: TSPC toggle flop on ck, it toggles on every rising edge of ck
* The clocked device of the first and last stage sits next to the output node, so the stack node
* cannot dump its charge into a floating output while ck holds the stage off.
Nhalf_in_p half_in_stack half vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nhalf_in_clock_p half_in ck half_in_stack vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nhalf_in_n half_in half vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nhalf_eval_p half_eval ck vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: precharges the 4-fin output stage
Nhalf_eval_n half_eval half_in half_eval_stack vss nmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: stacked, into the 4-fin output stage
Nhalf_eval_clock_n half_eval_stack ck vss vss nmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: stacked, into the 4-fin output stage
Nhalf_p half half_eval vdd vdd pmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf} $ 4 fins: drives the ck3 buffer and the clock of quarter
Nhalf_clock_n half ck half_stack vss nmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf} $ 4 fins: stacked pull-down of the same load
Nhalf_n half_stack half_eval vss vss nmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf} $ 4 fins: stacked pull-down of the same load

* ck3 buffer
Nck3_p ck3 half vdd vdd pmos_lvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf} $ 3 fins: 15 ps slew at ss into three deserialisers
Nck3_n ck3 half vss vss nmos_lvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf} $ 3 fins: same load

* quarter: TSPC toggle flop clocked by half, it toggles where ck3 falls
Nquarter_in_p quarter_in_stack quarter vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nquarter_in_clock_p quarter_in half quarter_in_stack vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nquarter_in_n quarter_in quarter vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf} $ minimum
Nquarter_eval_p quarter_eval half vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: precharges the 4-fin output stage
Nquarter_eval_n quarter_eval quarter_in quarter_eval_stack vss nmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: stacked, into the 4-fin output stage
Nquarter_eval_clock_n quarter_eval_stack half vss vss nmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: stacked, into the 4-fin output stage
Nquarter_p quarter quarter_eval vdd vdd pmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf} $ 4 fins: drives the 11-fin ck1p5 buffer
Nquarter_clock_n quarter half quarter_stack vss nmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf} $ 4 fins: stacked pull-down of the same load
Nquarter_n quarter_stack quarter_eval vss vss nmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf} $ 4 fins: stacked pull-down of the same load

* ck1p5 buffer
Nck1p5_p ck1p5 quarter vdd vdd pmos_lvt l=20n nfin=11 adej={11*ajf} asej={11*ajf} pdej={11*pjf} psej={11*pjf} $ 11 fins: 15 ps slew at ss into three deserialisers and the 2 fF word clock
Nck1p5_n ck1p5 quarter vss vss nmos_lvt l=20n nfin=11 adej={11*ajf} asej={11*ajf} pdej={11*pjf} psej={11*pjf} $ 11 fins: same load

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
.ends clk_div
