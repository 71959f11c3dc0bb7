Strobe steps with the clock buffer as load
==========================================

The chain resistor was first set to 1.35 kOhm with 2 fF on ck_out. With clk_buf as the load the fine step at ss
fell from 2.22 to 2.11 ps and the step across the root select rose to 3.11 ps, over the 3 ps limit. The resistor
is now 1.27 kOhm, which brings the largest step at ss to 2.68 ps, and the sizing script fits its pair-delay factor
to the run with clk_buf.
