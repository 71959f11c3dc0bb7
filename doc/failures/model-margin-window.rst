Statistical margin window on a flat pulse
=========================================

The statistical margin searched the phases within 0.75 UI of the tallest single-symbol pulse. An ideal channel
has a flat-topped pulse, and the search took its first sample, so the window began at the eye's left edge and
cut off its right half. The width then depended on the window and not on the eye, and 1 ps of jitter cost no
width at all.

The centre is now the middle of the flat top, the window reaches one UI either side, and the phase step is a
sample or 1/64 UI, whichever is finer. The peak-distortion eye uses the same centre.
