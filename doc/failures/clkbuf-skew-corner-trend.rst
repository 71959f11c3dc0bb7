Clock buffer skew across corners
================================

Balancing the two clk_buf paths with a trim capacitor alone (0.7 fF on the true path's middle node) zeroed the
skew at tt but left +1.2 ps at ss, and -0.95 ps at ff with doubled wire, because the capacitor follows cscale
while the gates it stands in for follow the process. A 5/7 dummy inverter alone did the opposite: the
three-stage path slows more at ss, and the skew reached -1.1 ps at ss with doubled wire.

The two trends cancel when both are used, so the true path now carries a 3/4 dummy and 0.3 fF of trim. The
skew stays within 0.8 ps at every corner and wire load.
