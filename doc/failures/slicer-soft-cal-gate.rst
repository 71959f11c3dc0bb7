Slicer calibration switch with a soft gate
==========================================

The complement of cal first came from a 1-fin NMOS with a 200 kOhm load, since cal is static. The in switch
couples its channel charge into that gate, and the 200 kOhm restores it with a 90 ps time constant, so the
switch resistance still carried the last input swing when the next decision came. With a 100 mV swing ending
30 ps before the clock edge the threshold moved by 5.5 mV at ss on the top reference.

cal_b now comes from a 1/1 CMOS inverter. With the same swing the threshold moves by 1.2 mV, which is the
decision memory of the comparator itself and does not depend on the size or timing of the swing.
