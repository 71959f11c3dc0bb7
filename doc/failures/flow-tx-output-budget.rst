Transmit outputs against a two-UI budget
========================================

The first output constraint on ``tx_msb`` and ``tx_lsb`` asked the logic to settle them two UI (166.7 ps)
before tx_retime's capture edge. At placement, with ideal clocks, the worst output missed it by 104 ps
(``tx_msb[41]``, 271 ps from the serial clock's edge at ss), because the outputs run from registers placed
among the logic to pins on the core's edge.

Two UI had no simulation behind it. tx_retime's capture latches pass d while ck1p5 is low and hold it from the
rising edge, so the logic's data may arrive at any time in the low phase as long as the latch's own setup is
met. The budget is now one UI (83.3 ps) each side of the capture edge, which covers the latch's setup and hold
and the 40 ps of ck1p5 skew that the serialiser runs allow.
