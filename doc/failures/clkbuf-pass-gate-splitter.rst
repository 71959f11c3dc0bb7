Clock buffer with a pass gate
=============================

The first clk_buf matched its two paths with an always-on transfer gate: inverter, pass gate and output
inverter for ck_s against three inverters for ckb_s, with 1/1 keepers between the middle nodes. The small
first inverter had to drive the 22-fin output stage through the pass gate, so ck_s came 4 to 10 ps after
ckb_s, and the pass gate, whose rising edge goes through its weaker PMOS, added 3 ps (tt) to 5 ps (ss) of duty
error on ck_s. Moving the pass gate to the input brought the skew under 0.5 ps but left 1.3 ps (tt) and 2.8 ps
(ss) of duty error, and it handed the gate of the next stage to the strobe_dly driver.

The buffer now uses inverters only. The true path has two stages and the complement path three, and the
true path is slowed by a dummy inverter and a trim cap on its middle node.
