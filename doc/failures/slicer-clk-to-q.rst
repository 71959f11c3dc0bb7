Slicer clock-to-q at ss
=======================

The first comparator (lvt devices, 6-fin tail, 8-fin pair, NOR latch) settled q 77 to 92 ps after clk at ss,
against 45 ps. At 0.665 V the tail, input and cross-coupled PMOS share the supply, and at the top reference
the input gates sit at 0.28 V, so the integration nodes need about 11 ps to reach the cross-coupled PMOS
threshold and the outputs another 15 ps to regenerate.

The comparator and latch are now slvt throughout, the tail is 32 fins so that it drops 55 mV, the clock
inverter is skewed 10:4 for a fast falling clk_b, and the latch drives q in one stage on a falling q and two
on a rising one. The worst case, ss at the top reference with doubled wire, is 43 ps in the exploratory sweep.
The timing bench now gives 39.6 ps at ss with the 3-fin nmos switch and 39.5 ps with the 4/1 transmission
gate, both at wire = 1 (Slicer, Results).
