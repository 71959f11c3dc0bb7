Serialiser mux settling at ss
=============================

The first pass-gate lanes used a 3:4 data inverter, 4-fin pass gates and a 5:6 output inverter. At tt they
gave 1.9 ps of jitter, but 6.3 ps at ss, over the 4 ps limit. One UI after a rising edge z had reached only
0.60 V of 0.665 V, so crossings came 1 to 2 ps early whenever the previous bit had lasted one UI, and rising
edges led falling ones by 4.2 ps because the slow corner weakens the PMOS half of the path more.

We widened the data inverter to 5:8 and the gate on the data side to 8 fins a side, and made the output
inverter 6:6. The gate next to z stays at 4 fins a side, because all four of them load z. In a bench of
tx_mux4 alone (q from kit inverters), with the inverter and the other gate still at an intermediate size,
6-fin gates next to z gave 4.6 ps at ss where 4-fin ones gave 3.9 ps. The jitter at ss is now under 2 ps.
