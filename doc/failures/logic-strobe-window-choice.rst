Strobe window chosen among fragments
====================================

At phase 0 the fine scan saw the eye at codes 13 to 26 and again at 56 to 63, one UI later. With its right edge
borrowed from the first window plus one UI (44 codes), the second window came out one code wider, and the scan
chose code 61. That is the same sampling point one UI later, but a rule that preferred a window seen whole was
tried to keep the choice in the middle of the range. At a phase of a quarter UI it then chose code 47: a single
code (54) with one error split the eye at 41 to 60 into two whole pieces, and the narrow piece won over the
full-width window cut by code 0. The scan is back to the widest window with borrowed edges, which needs no
window to be seen whole, and the bench compares the chosen code with the model's centre modulo one UI.
