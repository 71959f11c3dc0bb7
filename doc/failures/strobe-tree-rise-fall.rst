Strobe tree slower on rising edges
==================================

With 2 n / 2 p fin pass gates the tree passed a rising edge about 4 ps slower than a falling one at ss and 1.1 ps
at ff, because the pmos of each gate is the weaker device at ss and the nmos loses drive near vdd. Its output
edge was also slow enough that the inverter behind it turned the difference into more duty error.

The pass gates are now 3 n / 6 p, which evens the two edges out at ss and leaves a residue that changes sign from
ss to ff, and a resistor in the first chain pull-down (805 Ohm, 685 Ohm since the chain went to 36 fins) takes
out the remaining offset at every corner.
