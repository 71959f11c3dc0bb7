Slicer trim from switched resistors on a shared bus
===================================================

An early trim sank current from the integration node through binary resistors to vss, each switched at its
vss end by its trim bit, with the resistors joined on a bus that two sign switches steered to int_p or int_n.
Every resistor end behind an open switch is a floating net with its 0.15 fF of wire, and the most significant
resistors are small enough (11 kOhm) that this capacitance sits almost directly on the integration node. At
tt the bus and its floating ends alone moved the threshold by 40 mV at code 0, +0 and -0 differed by 9 mV
the wrong way, and the 31 codes covered only about 22 mV in uneven steps.

The trim now changes the gate voltage of a fixed triode sink on each integration node. Nothing on an
integration node depends on the code except that gate, and the ladder that sets it is static.
