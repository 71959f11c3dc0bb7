Serialiser mux data transistor at the output
============================================

Before the pass gates we tried the clocked-inverter lanes with the data transistors moved next to z, which
cuts an off lane's stack nodes away from z. In the serialiser bench the jitter rose to 50 ps at tt, and at ss
six of the 160 checked bits were wrong, with some falling edges stretched to hundreds of picoseconds. With the
data transistor next to z, every lane whose data transistor is on hangs a stack node on z, so the load on z and
the charge it shares change with the bits of the other three lanes. In a bench of tx_mux4 alone, with q driven
by kit inverters, that gave 17.6 ps of jitter at ss but no errors. The errors appeared only with the q of
tx_retime, which is held without a driver while the window is open and here sits on a gate that couples to
z's full swing.

The pass-gate lanes keep q on the gate of a static inverter, away from z, and no lane outside its window
touches z except through an open pass gate (see the note on stale stack charge).
