Trim search read during power-up
================================

The first trim search ran three slicers for four clock cycles from power-up, with their clocks from a kit
inverter, and took the majority of the last three decisions. At tt it returned trims of +10, +9 and +9 (about
15 mV), and the first whole transistor lane at tt, run with them, made 7 bit errors in 254: the slicers of the
CKB interleave read symbols 0 and 1 one level high, because their thresholds sat that much too low.

The decisions of the first cycles after the supply ramp are not the slicer's offset. The search now runs ten
cycles and skips the first four, and it trims all six slicers with their clocks from clk_buf (CK for one
interleave, CKB for the other) and both dividers on them, as in the lane. At tt it returns +2, +1, +1 for both
interleaves.
