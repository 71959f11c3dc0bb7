Channel loss refit
==================

Fitting the skin and dielectric steps straight to R(f) and G(f) left the 12 ps ladder up to 0.47 dB off the
distributed board at 25 GHz, because the whole loss of the line sits in four lumps. We first refitted every step
height and corner freely against the board's S21. The corners ran to the ends of their range and some heights
went to zero, which left branches that were plain wires or opens. Repeating a scaled refit several times did not
settle either, because each pass fed the ripple of the previous fit back into its targets.

The generator now fits the steps once, scales both targets by the board's loss over the ladder's at each
frequency, and fits once more starting from the first corners, with the corners held between 17 MHz and
120 GHz. The ladder then stays within 0.04 dB of the board up to 25 GHz.
