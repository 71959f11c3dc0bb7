Mismatch bench over its CPU budget
==================================

The plan gives the mismatch bench 300 CPU s a run. It needs 144 offsets before trim, six trial decisions for
each of them, and 144 offsets after trim, all on transistors, and a group of one pin's six slicers and the
comparator at its three taps costs far more than the plan assumed.

A group of six slicers on clk_buf with the two dividers took 20 CPU s for 10 clock cycles at tt, half of it
in an operating point that needed source stepping. Without the dividers the operating point converges in gmin
stepping and the same run takes 10 s. The bench now leaves the dividers out (their clock pins are a small part
of the load on CK and CKB), and notes it.

With the trim bits from one kit inverter each, 54 bits a group, the group's transient went from 16 to 46 CPU
s for the same 1044 time points and the same number of iterations. The cells' extracted parasitic networks
triple the matrix. KLU brings it to 35 s. A larger largest step (6 ps for 2 ps) cut the time points from 1044
to 236 but raised the iterations a point from 4 to 15, for a quarter less time, and it was not kept because
the tracked inputs move within a clock phase.

What was kept: the offsets are found by successive approximation inside one transient (seven decisions before
trim, six after), every seed of a run is one deck, and the trial decisions are taken on the first evaluation
after the operating point. The CPU seconds of each run are in ``doc/mismatch.rst``.
