Serialiser NAND mux with doubled wire
=====================================

With the wire loads doubled at ss, the serialiser bench with its 3 ps of quadrature error gave 4.12 ps of
jitter, 0.12 ps over the 4 ps. The odd boundaries moved by the same 3.0 ps as with estimated wire, and each
group of edges (one direction at one boundary) spread by less than 0.5 ps as before. What grew was the lag of
the rising edges of out behind the falling ones, from 0.86 ps to 1.16 ps. A rising edge passes the series
stacks of the NAND2 and the NOR2, whose inner nodes each carry a wire load, while a falling edge passes single
devices in both, so doubling the wire slows the rising path more.

The fins cannot be traded finely enough to take that 0.3 ps out at both wire loads. One more fin in the NAND3
stack moved the balance by about 3 ps in the bench. So we left the sizes as they are, and with doubled wire
the phases may carry about 2.9 ps of quadrature and duty error together instead of 3 ps.
