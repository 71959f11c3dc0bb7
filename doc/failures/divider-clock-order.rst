ck1p5 ahead of ck3
==================

A 38-device deserialiser that sampled the odd decisions through windows of ck3 and ck1p5 needed ck1p5 to switch
before the ck3 edge that opens the window, by more than the delay of its local clock inverter. Otherwise the
window opens for a few picoseconds while ck1p5 still holds its old level and overwrites the stored decision. A
ripple divider cannot give that order, since ck1p5 is made from ck3. A Johnson pair of flops with ck3 taken as
the exclusive-or of the two outputs put the falling edge of ck1p5 only 6 ps ahead of ck3 at typical, and gave
ck3 edges that were 14 ps to 40 ps late depending on which flop had switched.

We kept the ripple divider and dropped the windows. The deserialiser samples the odd decisions in a ck3 flop and
moves them across to the ck1p5 latches in the middle of their valid window, so any skew of less than about a
third of a decision between ck3 and ck1p5 is harmless.
