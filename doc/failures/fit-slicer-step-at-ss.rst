Slicer timing step too small at ss
==================================

The first slicer run set its three stepped inputs 9, 5 and 1 mV below the threshold, for a 10 mV step from the
kit inverters at tt. At ss the inverters pull the 850 Ohm divider less far, the step came to 7.5 mV, and the
inverters' low level sat 11 mV higher than at tt. The input that started 1 mV below the threshold read above it
on every cycle, so its decisions never turned and the blocks bench stopped at ss.

The inputs now start 5.6, 4 and 2.4 mV below the threshold, which every corner's step crosses with room for the
offset, and the share of the step below the threshold is recomputed from the swing that the run shows. At ss the
run gives a clock-to-sample delay of 7.9 ps and an aperture of 11.6 ps.
