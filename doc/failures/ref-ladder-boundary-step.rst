Reference ladder step at a segment boundary
===========================================

The first ladder had eight equal 40 kOhm resistors in each sub-string. The step from the top fine tap of one
segment to the bottom of the next came out at 8.1 to 8.2 mV at every corner, against 5.1 mV for the fine steps
(``python3 -m breakoutdq.deck benches/blocks/ref_ladder.sp``). The six pass switches that connect a sub-string
to its segment ends carry the same current as the sub-string, about 25 kOhm in the top segment at tt, so the
sub-string's taps span only 93 % of the segment and the boundary step takes the rest.

The last resistor of each sub-string is now 15 kOhm, 40 kOhm less the switches. The steps then lie between 4.5
and 5.9 mV at all three corners, so half a step stays under the 3 mV that the budget allows each slicer.
