Slicer trim sinks sourced from the clock
========================================

To keep the trim sinks from slowing the start of the evaluation we tied their sources to clk_b, which is low
only while the comparator evaluates. During reset clk_b is at vdd and the integration node is held at vss, so
the sink conducted backwards and charged its node by an amount that followed the trim code. The trim then
moved the wrong way at the bottom reference (+22 mV for code +31 at tt) and barely at all at the middle one.

The sink sources are back on vss. The sinks draw nothing in reset because the integration nodes sit at vss.
