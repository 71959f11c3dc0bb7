ZQ comparator decoupled on one input only
=========================================

The first cut of the zq block put 100 fF on the comparator's reference node, after the reference select,
and nothing on its input node, which reached the pad or node_b through 2-fin transmission gates. The
slicer's kickback then met a stiff node on one side and a light one on the other. At tt the first decision
after a long reset turned at -29.7, -26.5 and -17.2 mV from the vdd/6, vdd/3 and vdd/2 taps, which would
have spent half of the trim range before any mismatch.

Matching 100 fF on the input node brought the offsets to 1.8, 1.0 and 0.2 mV, but left the memory in the
next note. The block now has no capacitor near the comparator on either side (see "ZQ comparator that
remembered its last decision").
