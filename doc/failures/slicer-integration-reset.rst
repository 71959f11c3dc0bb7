Slicer integration nodes left floating in reset
===============================================

To save two devices and a few picoseconds, one version reset only the comparator outputs and let the
integration nodes int_p and int_n discharge through the cross-coupled PMOS. The winning side's PMOS turns on
as soon as the reset starts, the losing side's only once the winner's output has fallen, so the two nodes
started the next evaluation a few millivolts apart. At ss the next decision moved by about 6 mV with the last
one, and with 1-fin output resets the outputs never came down at all because the cross PMOS kept feeding them.

Both integration nodes now have their own 2-fin reset and the outputs 3-fin resets, sized in
sizing/slicer.py to settle to 10 uV in the low phase at ss, including the charge that the tail node dumps
through the input pair.
