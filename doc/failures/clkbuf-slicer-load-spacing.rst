Clock buffer rising edges uneven under slicer load
==================================================

With three slicer cells and a divider on each output, in place of the 1.2 fF capacitors that stood in for
the slicers, the rising edge of ckb_s came 1.02 ps early against the rising edge of ck_s at ss, so the two
interleaves sampled 82.3 ps and 84.4 ps apart, 2.05 ps of difference against the 2 ps budget. At tt it was
-0.31 ps and at ff +0.13 ps. Only the rising edges sample, and a slicer's clock pin is a 10/4 inverter whose
gate charge changes with the voltage, so the capacitors had balanced the wrong edges.

The 0.3 fF trim capacitor on the true path's middle node was what held ck_s back. With none, the error went
to +1.19 ps at ss and +0.91 ps at ff, so it moves the rise spacing by 7 ps/fF at ss and 2.6 ps/fF at ff.
0.2 fF splits the remaining trend: -0.27 ps at ss, +0.15 ps at tt and +0.35 ps at ff. The skew between
opposite edges grows from 0.8 to 0.9 ps at worst, inside its 2 ps. With doubled wire the intervals differ by
0.60 ps at ss and 1.48 ps at ff, and the skew reaches 1.63 ps.
