Serialiser NAND mux rise and fall
=================================

The first cut of the NAND mux, with the lanes' NAND3 at 4 fins in the stack and 3 fins a PMOS, sent all 160
checked bits at ss but with 13.0 ps of jitter with 3 ps of quadrature error, and 10.0 ps without it. Every
falling edge of out came 8.9 ps after the rising edges at the same boundary, while each group of edges (one
direction at one boundary) spread by less than 0.5 ps. So the split stacks had removed the lane offsets of the
first NAND mux (see "Serialiser mux stack position"), and what was left was the two paths. A falling edge of
out starts in the NAND3's three-device pull-down as a lane opens, and a rising edge in one PMOS as a lane
closes.

We traded the stack against the PMOS in the bench at ss. With the stack at 6 fins and the PMOS at 2 the
rising edges came 3.7 ps late, with 6 and 3 the falling ones 2.9 ps late, and with 5 and 2 the rising ones
0.8 ps late. We kept 5 and 2. The rising path has two PMOS stages against one in the falling path, so the fast
corner, where PMOS gains on NMOS, moves the rising edges earlier, and at ff the same cell gives 0.3 ps the
other way.
