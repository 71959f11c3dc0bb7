Logic paths longer than their clocks
====================================

The logic misses setup by far more than the flow can repair. On the placed layout, before any setup repair,
the worst paths at the slow corner were these.

.. list-table::
   :header-rows: 1
   :widths: 22 40 18 20

   * - clock
     - worst endpoint
     - slack (ps)
     - levels
   * - ``clk``
     - ``strobe_engine.strobe_value[5]``, from ``registers.measure[25]`` (``ui_codes``)
     - -1777
     - about 75
   * - ``rx_clk_*``
     - ``receive.meas_counts[30]``, from ``rx_q``
     - -842 to -848
     - about 40
   * - ``clk_ser``
     - ``pins[10].transmit.half[13]``, from ``sequencer.busy``
     - -467
     - 9

The word clock's path is strobe_scan's arithmetic on ``ui_codes`` and the window edges, a chain of half and
full adders with no register in it, about 3 ns at ss against a period of 1.33 ns. The RX path is dq_rx's
decode of the 24 slicer bits by counting ones, the checker and the slicer counters, all in one RX cycle of
667 ps. The serial path is the transmit mode from the sequencer through ``pin_mode`` to the select of all 512
word multiplexers, which the flow buffers but which leaves one serial period after the word clock's edge.

These are the RTL's structure, not the flow's, and ``rtl/`` is not changed here. strobe_scan's arithmetic can
be spread over several word cycles in registered stages, since the scan spends many cycles on every code. dq_rx needs a pipeline stage between the decode and
the counters. The transmit mode can be registered once for each pin on the word clock.
