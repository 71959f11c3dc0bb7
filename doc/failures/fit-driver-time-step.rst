Driver responses blurred by long time steps
===========================================

The model's driver responses come from one transient that walks through every level change and holds each level
for 42 UI, about 48 ns in all. With the step limited to 4 ps the run took 12100 time points and 270 CPU s at tt
on a loaded machine, more than the whole blocks bench. Raising the limit to 20 ps cut it to 75 s, but the
responses at the RX pad then differed from the 4 ps run by up to 17 mV on the edges (0 to 3 and 3 to 0 the
worst). A shift in time does not explain it: the edge comes out steeper in its first half and slower in its
second, because the solver enters each edge at the RX pad with the long step of the hold before it.

The run now keeps the 20 ps limit and adds a source that drives nothing but has a breakpoint every 2 ps in three
windows after each input edge: the driver switching, the edge at the RX pad with its ringing, and the reflection
from the TX end one round trip later. Each breakpoint forces a time point, so the edges get the 2 ps step of the
lane deck and the holds keep the long one.

To save devices, a first cut let the four levels' bits of one leg share a kit inverter when they held the same
value. The edges at the RX pad then moved by up to 9 ps against the run with one inverter a bit (3 to 0 later,
0 to 1 earlier), up to 59 mV on the steepest edges. A code line carries the current that switches its leg's
predriver, so its driver shapes the edge. Every code bit now has its own inverter. With the breakpoints the
responses stay within 4.2 mV of the 4 ps run, and the run takes 107 CPU s at tt.
