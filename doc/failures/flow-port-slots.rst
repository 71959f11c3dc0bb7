Ports crowded onto two layers
=============================

The pin placer put the 3,309 ports of ``dq_top`` on M4 and M5 only, the platform's default, two tracks apart.
The 88 µm die offered 3,600 such slots, so 92 % of them were taken and most ports sat far from the cells they
connect to. The ports' nets then had 118 mm of half-perimeter wire length out of 172 mm for the whole
placement, and the RX inputs of pins far from the shared checker reached it only through long wires.

The ports now go on M6 and M7 as well (``IO_PLACER_H = M4 M6``, ``IO_PLACER_V = M5 M7``). That gives 6,324
slots, and the ports' nets dropped to 66 mm at the same stage.
