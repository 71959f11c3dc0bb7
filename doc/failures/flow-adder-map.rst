Adders mapped to ripple chains of full adders
=============================================

The post-synthesis estimate (``flow/estimate.sh``) met every clock, but the flow's own synthesis missed the
word clock by 262 ps and the RX clocks by 80 ps at slow after placement. The flow maps every adder to the
platform's FAx1 and HAxp5 cells (``ADDER_MAP_FILE``) before ABC sees the logic, and the estimate does not. The
worst word-clock path went from ``receive.meas_counts`` to ``sequencer.stage`` through twelve FAx1 cells in a
row, each 35 to 116 ps at slow because of the cell's weak output.

``ADDER_MAP_FILE`` is now set empty in ``flow/config.mk``, so ABC maps the adders as gates, as in the estimate.
The netlist grew from 23,528 to 23,949 cells, and after the clock tree the worst slack before repair was
-131 ps, which the stock setup repair then brought to -14 ps.
