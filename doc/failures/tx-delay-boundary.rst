Transmit delay taken off the crossings
======================================

The lane synchronises the neighbours' sources and the forwarded clock to the victim's symbol edges at the TX
pad, using the transmit delay that the pre-run measures. That delay was the eye's best phase less half a UI,
and the best phase is the first sample of a flat maximum. At tt the symbol boundaries it gave fell 30 ps after
the 0-to-3 crossings at the TX pad, so every neighbour and clock edge was launched 30 ps after the victim's,
and the strobe aimed at a centre 15 ps away from the middle of the received eye.

The pre-run now places both the TX and the RX boundaries on the threshold crossings (``measure.align``). In the
tt run of commit 040f89e the TX boundaries land within 2.2 ps of the 0-to-3 crossings. That run gave 0 errors
in 254 bits, 55.1 mV and 0.46 UI, against 53.1 mV and 0.45 UI before, with strobe code 50.
