Jitter kernel cut at six sigma
==============================

The jitter was convolved along the phase with a Gaussian cut at 6 sigma. Where the error rate jumps at an edge
(about 1/16 at a sharp one), the 1e-12 contour sits 6.6 sigma inside it, past the end of the kernel, so the width
lost to 1 ps rms came out 11 ps instead of 13.3 ps.

The kernel now reaches 8 sigma, and a test holds the loss on sharp edges to 2 x 6.63 ps.
