Receiver ac coupling still settling
===================================

With 20 kOhm bias resistors on the 20 fF coupling caps, the slicer bias had a time constant of 0.4 ns at tt
and 0.53 ns at ss. The bench measured the duty cycle 1.5 ns after the clock started, when about 5 % of the
start-up offset was still on the slicer gates, and reported the two legs 0.6 ps apart at ss. Measured 2 ns later
the legs agreed and the error had halved.

We halved the resistors to 10 kOhm (0.2 ns, high-pass at 0.8 GHz, still far below 6 GHz) and start the
transmitter at its mid level. The bench now measures 1.8 ns after the first edge reaches the pads, and moving
that point by another nanosecond changes the duty error by less than 0.04 ps.
