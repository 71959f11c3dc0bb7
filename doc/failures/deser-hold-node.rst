Deserialiser hold node lost at the ck1p5 edge
=============================================

An early deserialiser sampled q with a transfer gate on the high phase of ck1p5, held the sample with a C2MOS
latch on the low phase, and passed it to d0 and d1 through a transfer gate on the high phase again. On every
rising edge of ck1p5 the held node fell from 0.7 V to about 0.17 V within 6 ps, and d0 and d1 read it as a zero.

Two things happened on that edge. The C2MOS output floats during the high phase, exactly when the output gate
connects it to the 1 fF logic input, so the two shared their charge. And the complement of ck1p5 comes from a
local inverter, so the sampler's NMOS opened about 5 ps before the C2MOS pull-down was turned off, and the new
sample reached the C2MOS input inside that overlap.

Every latch is now a transfer gate followed by an inverter. Each transfer gate that drives a later stage or an
output is fed from a driven inverter output, and the inverter delay between two latches covers the overlap of a
clock and its local complement. The smallest window from a closing edge to the first move of the data behind it
is 10.1 ps at ff (Receive divider and deserialiser, Results).
