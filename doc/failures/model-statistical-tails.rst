Statistical eye tails spread by the voltage grid
================================================

The first statistical eye split every term between the two nearest bins of its voltage grid, which keeps the
mean. Over the 40 to 50 terms of a record the split acted like a random walk of a bin a term and spread the far
tails of the density. On the analytic tt file the noise-free contour came out 71.8 mV at 1e-12 and 60.3 mV at
1e-80, below the 78.3 mV of the peak-distortion eye, which no sequence can close further.

Each term is now rounded to its nearest bin on a 0.05 mV grid, and each term is written as a residual about the
symbols' own levels, so that a settled transition adds nothing and only forgets its symbol. The noise-free
contour now stays at 78.2 mV from 1e-6 down to 1e-80, and a test holds it to the peak-distortion eye.
