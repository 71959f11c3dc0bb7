ZQ comparator that remembered its last decision
===============================================

With 100 fF on both comparator inputs, each behind about 10 kOhm of select switches (and the 12 kOhm
reference string), the kickback charge of one decision decayed with a time constant near 1 ns against the
1.33 ns cycle of the 750 MHz clock. At tt the threshold after a one was 5.4 mV below the threshold after a
zero, nine times the smallest code step (0.61 mV at d_1), so the search would have dithered on the wrong
codes.

The capacitors now sit on the three taps (200 fF each, like a ref_ladder tap), the string is 6 kOhm, the
reference switches have 8 fins and the input gates 4. Both comparator inputs see a select switch followed
by a large capacitance (the pad, node_b or a tap) that recovers within the cycle. The memory is 0.1 mV at tt and
0.2 mV at ss and ff, and a staircase of one code step a cycle turns at the same step on the way up and down,
or one step apart at the vdd/6 tap at ff.
