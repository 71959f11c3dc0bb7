Slicer calibration switch sized by its time constant
====================================================

The first lane showed the top slicer of interleave 1 deciding about 8.3 ps after its clock crossed at ss, and
the 3-fin nmos calibration switch was taken to hold about 3 ps of it, from its resistance at 290 mV into the
gate node. The 4/1 transmission gate that replaced it cuts that time constant from 3.6 to 2.6 ps in the
tables, but in the timing bench at ss the delay went from 8.30 to 8.44 ps at the top reference and stayed at
6.76 ps at the bottom one, while the pin load rose from 0.89 to 1.20 fF.

A resistance in front of the sampler makes the input count earlier, so it shortens the clock-to-sample delay
rather than adding to it. At ss a 1/1 gate gives 7.54 ps at the top reference and a 16/4 gate 8.99 ps. What the
switch does cost is spread: a weak gate moves the bottom reference's decision earlier than the top one's,
3.09 ps apart with 1/1 against 1.68 ps with 4/1. The 4/1 gate is kept as the one with the least spread inside
the pin budget, and the 8.3 ps is the comparator's own.
