Strobe last tap without a load
==============================

Without a stage behind tap7 its node drove only the tree, and the step from code 55 to 56 came out -0.9 ps at ss.
A smaller last inverter did not restore it, and a 48-fin MOS capacitor behind the resistor left the step at
0.3 ps. A tail inverter identical to the chain stages now follows tap7 through the same resistor, and the step is
back in line with the other leaf boundaries.
