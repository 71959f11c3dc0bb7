Slicer sampling window over 8 ps
================================

The sampling window is the spread of step times over which a step across the threshold moves the decision,
from 90 % to 10 % of its weight. With 3-fin calibration switches it came out at 10.8 ps at tt and 15 ps at
ss on the top reference, against 8 ps. With the switches replaced by 1 Ohm resistors it was still 7.9 ps
at tt and 11 ps at ss, so most of the window is the comparator itself. At the top reference the input gates
sit at 0.28 V under a tail node at 0.61 V, the pair runs near its threshold, and the input keeps steering
current into the outputs until the cross-coupled pair has taken over, about 25 ps after the clock edge at
ss. A faster clock edge, a 20-fin pair, a 6-fin cross NMOS and a lighter latch load each moved the window
by less than 1 ps.

8-fin switches took about 2 ps off the window at ss, but the whole switch channel moves with in, and the
pin load rose from 0.9 to 1.8 fF, over its 1.5 fF budget. The switches are 4 fins, which holds the pin at
1.1 fF. The window still misses 8 ps at the top reference at every corner and at all three references at
ss (Slicer, Results); the step edge of the bench (3.8 ps at tt, 5.4 ps at ss) is inside those figures.
Closing it needs more overdrive on the pair than a 0.665 V supply leaves over a 0.28 V input, so it stays
open, and the lane's eye figures, which come from the transistor slicer, include it.
