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

These come from the RTL's structure, not from the flow.

Registered stages
-----------------

The logic now cuts these paths with registers, without removing any function, status code or check.

* strobe_scan registers the joint search's thresholds and its coarse pick, and waits one cycle before each
  coarse decision. The fine scan's window pick takes two cycles a window (edges, then width and centre against
  the best so far) instead of one combinational pass over all four windows.
* dq_rx registers the selected pin's 24 bits, their decode and the word clock's settings on entry. The hunt is
  stepped and compared for each polynomial on its own, a clean cycle is counted a cycle later, and the slicer
  counts run two cycles behind the checker. The word clock copies the counts when a measurement ends, and
  the checker's multiplexer and clock switch have their own copy of the pin.
* zq_cal registers the figures of the next dither pair while the search waits for the comparator.
* Each dq_tx registers the transmit mode on the word clock beside its 32 multiplexers, and has its own reset
  synchroniser on ``clk_ser``, which resets only the word flag. The half word has no reset.

The checker's own cycle took several tries, each timed with the estimate below. Moving the counts a cycle
later left a miss of 191 ps, because the cycle still held the pin multiplexer, the decode, the PRBS step with
its polynomial select inside the chain of predicted bits, and the compare. Stepping each polynomial on its own,
registering the hunt request and choosing between hunt and free run last gave +51 ps. Registering the events
rather than the marked bits, the offset mode and the checker's pin gave +96 ps, and the input stage with the
decode gave +139 ps (125 ps on the final run, because ABC's result moves by some 15 ps from run to run).

The reset was cut too. The driver codes keep their asynchronous reset, so the pad is at high impedance from
power-up (design review L6). The thresholds, trims and strobe codes now take a synchronous reset from a
synchroniser of ``rst_n``, and the offset brackets and strobe search records have none, because every search
sets them before it reads them. That leaves 1,694 flip-flops with an asynchronous reset, each of which costs
the flow a TIEHI cell, against 3,308 before.

``flow/estimate.sh`` gives a post-synthesis estimate without the flow. Yosys reads ``rtl/`` with
``read_slang``, maps it to the asap7 RVT slow libraries (CORNER = WC) with the flow's ABC area script, and
OpenSTA times the netlist with ``flow/constraint.sdc``, so the clocks are ideal, there are no wires and the
derate is 5 %. The estimate has no buffer trees apart from ABC's, so the reset port is left out of its timing.

.. list-table:: Post-synthesis estimates at slow, no wires, ideal clocks (slack in ps)
   :header-rows: 1
   :widths: 40 16 16 28

   * - figure
     - 98effb3
     - 0329056
     - period or bound
   * - ``clk`` register to register
     - -718
     - 296
     - 1333 (22 %)
   * - ``clk`` to word outputs
     - 128
     - 282
     - 1333
   * - ``clk_ser`` register to register
     - 70
     - 245
     - 667 (37 %)
   * - ``tx_msb``, ``tx_lsb`` against one UI
     - 133
     - 139
     - 667 (21 %)
   * - RX clock register to register
     - -504
     - 125
     - 667 (19 %)
   * - word clocks to an RX clock
     - -737
     - 142
     - 667 (21 %)
   * - an RX clock to the word clocks
     - -656
     - 505
     - 667
   * - recovery on ``clk_ser``
     - -810
     - 518
     - 667
   * - recovery on an RX clock
     - -46
     - 192
     - 667
   * - cells
     - 22,919
     - 21,845
     -
   * - flip-flops, with asynchronous reset
     - 3,308, 3,308
     - 3,576, 1,694
     -

The runs are ``build/estimate/base_98effb3`` (the RTL before this work) and ``build/estimate/final_0329056``.
Each took about 65 CPU s, about 52 s in Yosys and 10 s in OpenSTA. The RX clock's register paths stay just
under the aim of 20 % of the period, on the hunt compare from ``receive.history`` to
``receive.clean_cycle``. The transmit outputs hardly move, because their path is a flip-flop and the port,
and the flow's 72 ps miss there came from the placement. These are estimates before placement and the clock
tree. The flow's own mapping first missed them by far more (``flow-adder-map.rst``), and its runs on this
logic are in ``doc/flow.rst``.
