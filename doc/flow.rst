Logic flow
==========

The logic of all 16 pins (``dq_top``) goes through the kit's stock OpenROAD flow (ORFS in ``$FLOW_HOME``,
platform asap7) from the RTL to a routed layout. ``flow/`` holds the design's configuration (``config.mk``),
its constraints (``constraint.sdc``), the timing repair after the clock tree (``post_cts.tcl``) and the rx_deser
table that the constraints read. ``benches/flow.py`` runs the whole flow in its own folder and then times the
routed layout at the slow and fast corners. It is meant to run in the sign-off as the command bench ``flow``,
but it is not in the sign-off's configuration yet, because the flow does not finish in time (see Run of the flow).
Until it does, the flow rows and the layout fault stand on the pending list.

Running it
----------

.. code-block:: sh

   .venv/bin/python benches/flow.py

The bench builds in ``$SIGNOFF_DIR/flow`` when signoff sets that, and in ``build/flow`` otherwise, and empties
the folder first. It gives the flow as many cores as ``nproc`` reports. On a machine shared with simulations,
set ``FLOW_NUM_CORES`` to fewer. ``--time-only`` skips the flow and times the layout already in the folder, which
is what to use after changing only the bench's timing script. By hand, the flow alone runs with

.. code-block:: sh

   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=build/flow

Flow settings
-------------

Yosys reads the SystemVerilog with ``read_slang`` (``SYNTH_HDL_FRONTEND = slang``), with ``rtl/dq_pkg.sv``
first, as the project's Makefile does. Synthesis maps to the slow corner's Liberty (``CORNER = WC``) with
ABC's area script, which gave 24,271 cells where the speed script gave 26,976. The flow then repairs at two
corners, ``slow`` with the SS Liberty and ``fast`` with the FF Liberty (``CORNERS``, ``SLOW_LIB_FILES``,
``FAST_LIB_FILES``).

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - setting
     - value
     - why
   * - ``CORE_UTILIZATION``
     - 45 %
     - leaves the router room around the 3,300 signal pins and the register banks
   * - ``PLACE_DENSITY``
     - 0.60
     -
   * - ``GPL_TIMING_DRIVEN``, ``GPL_ROUTABILITY_DRIVEN``
     - 0
     - off for run time (not measured on this design)
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``post_cts.tcl``
     - constraints read again on the built tree, then hold repair alone (see below)
   * - ``HOLD_SLACK_MARGIN``
     - 20 ps
     - margin for the difference between the flow's estimate and the routed parasitics
   * - ``SKIP_INCREMENTAL_REPAIR``, ``SKIP_LAST_GASP``, ``SKIP_REPORT_METRICS``
     - 1
     - run time
   * - ``ROUTING_LAYER_ADJUSTMENT``
     - 0.3
     - below the default 0.5, to give global routing more of each layer; with 10,004 violations after
       detailed routing's first iteration, this is the first setting to revisit

``post_cts.tcl`` replaces the stock repair after the clock tree. It reads the constraints again with
``clock_tree_built`` set, so that every port budget moves to the built tree, and then repairs hold alone with
``-allow_setup_violations``. A hold miss fails at any clock rate, while the setup misses that remain are in
the RTL's own depth (``doc/failures/flow-logic-depth.rst``) and the stock setup repair spent many minutes on
them for little gain (``doc/failures/flow-cts-repair-time.rst``).

Constraints
-----------

Times in ``constraint.sdc`` are in ps and loads in fF, as the asap7 Liberty has them. Both corners are timed
with ``set_timing_derate -early 0.95 -late 1.05``.

.. list-table:: Clocks
   :header-rows: 1
   :widths: 20 18 62

   * - clock
     - period (ps)
     - source
   * - ``clk``
     - 1333.2
     - port ``clk``, the 750 MHz word clock
   * - ``clk_ser``
     - 666.6
     - port ``clk_ser``, twice ``clk`` and rising with it
   * - ``rx_clk_0`` .. ``rx_clk_15``
     - 666.6
     - port ``rx_clk[i]``, each pin's RX clock from its own clk_div

Both word-side periods are set a little under 750 MHz and 1.5 GHz so that they stay exactly two to one, and
the timer keeps one common period for paths from ``clk`` to ``clk_ser``.

Every port delay counts from its clock's mean arrival at the registers, through ``at_mean_arrival`` of
``/opt/signoff/sdc.tcl``. Before the tree that is the clock at the port. After it, the delay refers to the
register nearest the mean clock arrival, since the blocks around the logic are clocked from the same tree
(``doc/failures/flow-port-hold.rst``).

.. list-table:: Ports
   :header-rows: 1
   :widths: 30 14 20 36

   * - ports
     - clock
     - delay (ps)
     - reason
   * - ``bus_*``, ``tx_data``, ``rst_n``, ``zq_cmp`` (in)
     - clk
     - max 266.6, min 0
     - 20 % of the word period for the controller's own registers
   * - ``bus_read_data``, ``bus_refused``, ``train_status`` (out)
     - clk
     - max 400, min 0
     - 30 % of the word period
   * - ``pu``, ``pd``, ``refs``, ``trims``, ``strobe``, ``cal``, ``zq_*`` (out)
     - clk
     - max 400, min 0
     - every code settles in the word cycle that writes it, less 30 % for the line to its block
   * - ``tx_msb``, ``tx_lsb`` (out)
     - clk_ser, falling
     - max 83.3, min -83.3
     - one UI of setup and hold at tx_retime's capture on ck1p5 rising
   * - ``rx_q[24i+23:24i]`` (in)
     - rx_clk_i
     - max 21.3, min 8.4
     - rx_deser's clock-to-output, slow maximum and fast minimum
   * - ``rx_bits[16i+15:16i]`` (out)
     - rx_clk_i
     - max 200, min 0
     - 30 % of the RX period

The code outputs are not false paths. The architecture writes driver codes only while the transmitter idles,
strobe_dly retimes the strobe code on its own clock, and zq_cal waits its own cycles after each code change
before it reads the comparator, so each code is in use only well after it settles. One word cycle is the
tightest of those bounds, so it holds every code without an exception.

tx_retime captures all eight inputs of a word on the rising edge of ck1p5 (design review row 5). The lane
runs the serialiser with the logic's outputs moving 4 UI before that edge, which is the rising edge of
``clk_ser`` when ck1p5 is the serial clock's complement. So the capture edge is ``clk_ser`` falling, and the
constraint asks the logic's outputs to settle one UI before it and to hold one UI after it. The capture
latches pass d while ck1p5 is low, so one UI covers their setup, and the serialiser's runs allow 40 ps of
ck1p5 skew either way (``doc/failures/flow-tx-output-budget.rst``).

Each pin's ``rx_q`` is timed against that pin's own RX clock (design review row 14), with input delays from
rx_deser's clock-to-output. ``benches/blocks/rx_deser_timing.py`` runs rx_deser's bench deck at ss and ff and
writes ``flow/rx_deser_timing.tcl``. The d outputs move 17.7 to 21.3 ps after ck1p5 rises at ss and 8.4 to
9.7 ps at ff (schematic, 350 s of wall time and 349 CPU s for both corners).

The RX clocks run at the serial rate with no fixed phase to the word clock or to each other. Every path
between two of them, or between one and the word side, crosses through a toggle synchroniser, the glitch-free
clock switch of ``clock_select`` or a count that holds still while it is read. Each such path keeps a bound of
one serial period on its data path (``set_max_delay -ignore_clock_latency``) and has no hold check.

Checks of the bench
-------------------

``benches/flow.py`` loads ``6_final.odb`` with ``6_final.sdc`` and the flow's extracted ``6_final.spef`` in
one OpenROAD session for each corner. Only one corner's Liberty is loaded at a time, so nothing of one corner
leaks into the other's clock latencies. It prints these figures.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - figure
     - meaning
   * - ``setup_slack_ns``, ``hold_slack_ns``
     - worst slack over both corners, clocks propagated
   * - ``route_violations``
     - the sum of the next three
   * - ``drc_violations``
     - violations in the detailed router's last report (``5_route_drc.rpt``)
   * - ``antenna_violations``
     - nets that ``check_antennas`` finds on the final layout
   * - ``unconstrained_endpoints``
     - endpoints that ``check_setup -unconstrained_endpoints`` lists at the slow corner
   * - ``derate_pct``
     - the smaller of the late and early derate on the worst path from a register to a register pin, from
       its arrival with and without the derate
   * - ``core_period_ns``, ``serial_period_ns``
     - the periods of ``clk`` and ``clk_ser`` as the session reads them
   * - ``cells``
     - standard cells without fill, tap and decap cells
   * - ``flow_wall_s``
     - the flow's wall time

The bench exits non-zero when a flow step fails, when a file that it reads is missing, or when a report
gives no figure. ``tests/test_flow.py`` holds its parsers to known answers.

The flow's ``make lvs`` is out of scope here, because it fails as installed.

Run of the flow
---------------

The bench was started on the flow's files as committed in 45356e3, with ``FLOW_NUM_CORES=4`` on a machine
where other engineers were simulating (load average about 7 on 8 cores). Its 40-minute limit at the time would
have stopped it in detailed routing, so the bench process was stopped after 25 minutes and the flow it had
started was left to run on in ``build/flow``. The limit is now 90 minutes.

.. list-table:: Steps of that run
   :header-rows: 1
   :widths: 40 20 20

   * - step
     - wall (s)
     - CPU (s)
   * - synthesis (Yosys)
     - 58
     - 61
   * - floorplan
     - 64
     - 74
   * - placement
     - 150
     - 198
   * - clock tree, constraints on the tree, hold repair
     - 349
     - 673
   * - global routing (295 s of it pin access)
     - 349
     - 1261
   * - detailed routing, pin access again
     - 305
     - 1209
   * - detailed routing, first iteration
     - 1557
     - 6013

The first iteration of detailed routing ended with 10,004 violations after 26 minutes. The second had
reached 40 % with 7,657 violations after another 10 minutes when the run was stopped, so there is no routed
layout, no ``6_final.odb`` and no figure from the bench. The flow is far over its twelve minutes (``doc/failures/flow-run-time.rst``).

The bench's timing script was run on the same run's ``5_1_grt.odb``, with parasitics estimated from placement
instead of the routed ``6_final.spef``, one corner at a time (128 s and 58 s of wall time at slow and fast).
These figures are from that estimate, not from a routed layout.

.. list-table:: After global routing, placement parasitics
   :header-rows: 1
   :widths: 44 28 28

   * - figure
     - slow
     - fast
   * - worst setup slack (ps)
     - -1809.0 (``clk``)
     - -443.3
   * - worst hold slack (ps)
     - 47.7
     - 20.1
   * - derate on a register path, late and early
     - +5.00 %, -5.00 %
     - +5.00 %, -5.00 %
   * - ``clk`` and ``clk_ser`` periods (ps)
     - 1333.2, 666.6
     - 1333.2, 666.6
   * - unconstrained endpoints
     - 0
     -
   * - standard cells (no fill, tap or decap)
     - 32,182
     -

.. list-table:: Worst setup slack by clock at slow (ps)
   :header-rows: 1
   :widths: 30 45 25

   * - clock or group
     - endpoint
     - slack
   * - ``clk``
     - ``strobe_engine.strobe_value[5]``
     - -1809.0
   * - crossings (``set_max_delay``)
     - ``receive.meas_counts[30]``
     - -1648.1
   * - ``rx_clk_0`` (the others within 60 ps)
     - ``receive.meas_counts[30]``
     - -904.4
   * - ``clk_ser``
     - ``pins[10].transmit.half[13]``
     - -547.9
   * - reset recovery
     - ``ser_reset[0]``
     - -344.2
   * - ``tx_msb``, ``tx_lsb`` outputs
     - ``tx_msb[41]``
     - -72.0

The setup misses come from the RTL's depth (``doc/failures/flow-logic-depth.rst``). The outputs to tx_retime
miss their one-UI budget by 72 ps at slow, and hold on them is met by 351 ps. Hold is met everywhere at both
corners after the repair's 670 buffers.
