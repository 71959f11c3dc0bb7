Ladder steps on crossed corners
===============================

At xc (ss, 0.665 V, 100 °C, passives 0.85) the ladder's largest step is 6.71 mV, at the boundary between
codes 55 and 56, so half a step is 3.36 mV against the 3 mV that the budget allows each slicer. The fine
steps stay at 4.76 to 5.31 mV, and the boundary steps grow from 5.29 mV at the bottom segment to 6.71 mV
at the top one.

The last sub-string resistor (15 kOhm) stands in for the six pass switches in series with each sub-string,
so that a boundary step matches a fine step (failure note "Reference ladder step at a segment boundary").
The resistor follows rscale and the switches follow the transistors. At xc the resistors are 15 % low
while the nmos switches are as weak as at ss, and weakest in the top segments where their gate drive is
least, so the switches take more of the sub-string and the boundary step takes the rest. With the
resistors 15 % high the error turns the other way. At xd (ff, 0.735 V, 0 °C, passives 1.15) the boundary
steps shrink to 4.01 to 4.54 mV and the fine steps, which span the segment less the boundary, grow to 5.90
to 6.02 mV. The largest, 6.02 mV, is also over 6 mV, by 0.02 mV.

A smaller last resistor (about 9 kOhm, estimated from the step ratios) would bring xc under 6 mV, but it
makes the fine steps at xd larger still and moves every step at the locked corners, so it was not made.
Wider switches would shrink the part that does not track and help both. The case stands on the pending list as ``crossed-ref_ladder``.
