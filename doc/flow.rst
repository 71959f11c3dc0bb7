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
ABC's area script. The platform's map of adders to FAx1 and HAxp5 cells is turned off, so ABC maps the adders
as gates, as ``flow/estimate.sh`` does (``doc/failures/flow-adder-map.rst``). The flow then repairs at two
corners, ``slow`` with the SS Liberty and ``fast`` with the FF Liberty (``CORNERS``, ``SLOW_LIB_FILES``,
``FAST_LIB_FILES``).

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - setting
     - value
     - why
   * - ``ADDER_MAP_FILE``
     - empty
     - adders through ABC, not ripple chains of FAx1
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 45 %, 0.60
     - an 88 µm square die with room for the router around the register banks
   * - ``IO_PLACER_H``, ``IO_PLACER_V``
     - M4 M6, M5 M7
     - the 3,309 ports took 92 % of the slots on M4 and M5 alone (``doc/failures/flow-port-slots.rst``)
   * - ``GPL_TIMING_DRIVEN``, ``GPL_ROUTABILITY_DRIVEN``
     - 0
     - off for run time; global routing ends with no overflow without them
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``post_cts.tcl``
     - constraints read again on the built tree, then the stock setup and hold repair (see below)
   * - ``SETUP_SLACK_MARGIN``, ``HOLD_SLACK_MARGIN``
     - 20 ps, 20 ps
     - margin for the difference between the placement estimate and the routed parasitics, since nothing is
       repaired after the clock tree step
   * - ``TNS_END_PERCENT``
     - 100
     - the setup repair works on every violating endpoint, not the worst fifth
   * - ``SKIP_INCREMENTAL_REPAIR``, ``SKIP_LAST_GASP``, ``SKIP_REPORT_METRICS``
     - 1
     - run time
   * - ``DETAILED_ROUTE_ARGS``
     - ``-no_pin_access`` and the stock report options
     - the detailed router reuses the access points that global routing stored, which saves a second pin
       access of about 7 minutes on 4 cores

Global routing keeps the platform's layer adjustment of 0.25, which ``FASTROUTE_TCL`` sets, because the
platform's ``fastroute.tcl`` never reads ``ROUTING_LAYER_ADJUSTMENT`` (``doc/failures/flow-layer-adjustment.rst``).
``-no_pin_access`` is safe only while no cell moves between global and detailed routing. Turning on the
incremental repair after global routing, or adding antenna diodes there, needs the router's own pin access
back.

``post_cts.tcl`` replaces the stock repair after the clock tree. It reads the constraints again with
``clock_tree_built`` set, so that every port budget moves to the built tree, and then calls the flow's own
``repair_timing_helper`` for setup and hold. Before the adders went to ABC and the two false paths below were
added, the setup repair spent many minutes on paths that it could not close
(``doc/failures/flow-cts-repair-time.rst``), so it was left out for a while.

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

Two kinds of path are false, and they are cut before that bound applies.

* ``rst_n`` to ``clk_ser`` and the RX clocks. It reaches those clocks only at the first and second stages of
  their reset synchronisers (``receive.reset_sync``, ``checker_select.inputs[i].sync``,
  ``pins[i].transmit.ser_reset``), which are released at any phase by design
  (``doc/failures/flow-reset-crossing.rst``).
* Each pin's ``rx_q`` to the other 15 RX clocks. The checker's clock switch passes every RX clock to the input
  stage, but the pin multiplexer passes a pin's bits only while its own clock is selected
  (``doc/failures/flow-checker-input-crossing.rst``).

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

``benches/flow.py`` ran the flow of commit a9215ee with ``FLOW_NUM_CORES=4`` on a machine where other
engineers were simulating (load average about 7 on 8 cores). The flow as committed now differs from it in two
ways: a tie-cell step that inserted exactly the cells of the stock one is gone
(``doc/failures/flow-tie-fanout.rst``), and the per-pin false paths are set after the last ``at_mean_arrival``
(see Run time).
The flow did not finish. Detailed routing's first iteration took 25 minutes and ended with 9,096 violations,
and the second had reached 40 % with 6,916 violations after 13 more minutes when the bench was stopped, 63
minutes after it started, to leave time for this note. So there is no routed layout, no ``6_final.odb``, no
figure from the bench and no picture of the routed logic.

.. list-table:: Steps of the run of a9215ee, 4 cores
   :header-rows: 1
   :widths: 44 18 18

   * - step
     - wall (s)
     - CPU (s)
   * - synthesis (Yosys)
     - 84
     - 80
   * - floorplan
     - 59
     - 71
   * - placement
     - 145
     - 192
   * - clock tree, constraints on the tree, setup and hold repair
     - 641
     - 1182
   * - global routing (410 s of it pin access)
     - 467
     - 1586
   * - detailed routing, first iteration (no second pin access)
     - 1496
     - 5761

The bench's timing script was run by hand on the same run's ``5_1_grt.odb`` and ``5_1_grt.sdc``, one corner
at a time, with parasitics estimated from placement instead of the routed ``6_final.spef`` (25 s and 22 s of
wall time at slow and fast, one thread). These figures are from that estimate, not from a routed layout.

.. list-table:: After global routing, placement parasitics, run of a9215ee
   :header-rows: 1
   :widths: 44 28 28

   * - figure
     - slow
     - fast
   * - worst setup slack (ps)
     - -14.4 (``clk_ser``)
     - 171.4
   * - worst hold slack (ps)
     - 45.5
     - 20.8
   * - unconstrained endpoints
     - 0
     - 0
   * - standard cells (no fill, tap or decap)
     - 29,591
     -

.. list-table:: Worst setup slack by clock at slow (ps)
   :header-rows: 1
   :widths: 30 45 25

   * - clock or group
     - endpoint
     - slack
   * - ``clk_ser``
     - ``pins[15].transmit.half[14]``
     - -14.4
   * - crossings (``set_max_delay``)
     -
     - 17.5
   * - ``clk``
     - ``registers.pu[216]``
     - 19.7
   * - RX clocks (all 16)
     - ``receive.events_late[4]``
     - 28.9
   * - reset recovery
     - ``registers.pu[341]``
     - 425.3

The one miss is the word clock's path from the registers of CONTROL (transmit mode and static level) to the
half-word registers of the 16 pins on ``clk_ser``. The word clock's tree serves about 3,300 flip-flops and
arrives some 170 ps after the serial clock's tree of about 300, and both trees come from their own ports, so
the 667 ps from ``clk`` to the next ``clk_ser`` edge loses a quarter to skew. The post-synthesis estimate had
+245 ps there with ideal clocks. The flow's repair went from -131 ps to this -14 ps before it stopped.

A register of the static level in each dq_tx, as the transmit mode has, was tried after this run and taken out
again. Yosys merges the 16 copies into one pair of flip-flops with the same fanout (``opt_merge``), and it
does the same to the 16 copies of the transmit mode, which survive only as ``pins[15].transmit.pin_mode``. The
per-pin copies that ``doc/failures/flow-logic-depth.rst`` describes therefore exist in the RTL only. Keeping
them would need an attribute that stops the merge, and a bound on the skew between the two trees is the
other way to close this path. Neither went through the flow.

Run time
--------

The flow is far from the plan's twelve minutes on 8 cores. On 4 cores the run of a9215ee took 23 minutes
from synthesis to the end of global routing and 25 more for detailed routing's first iteration. What takes
the time, in order:

* Detailed routing, 1,496 s of wall time and 5,761 CPU s for the first iteration alone, 9,096 violations
  after it. On 8 cores that iteration would take some 12 minutes by itself, if it scales with the cores.
* The clock tree step, 641 s. The setup and hold repair took 308 s of it, and reading the constraints again
  on the built tree took about 280 s, because each of the 18 calls of ``at_mean_arrival`` times the whole
  design anew after the exceptions set before it. The per-pin false paths are now set after the last
  ``at_mean_arrival``. Read by hand on that run's ``4_cts.odb`` with both corners (one thread), the
  constraints took 96 s instead of 283 s and gave the same worst slacks (-14.43 ps setup, 20.77 ps hold) and
  total negative slack. That order has not been through a whole flow run.
* Pin access in global routing, 410 s (25 CPU minutes) for 30,686 cells. The detailed router no longer
  repeats it.
* Synthesis, floorplan and placement, 288 s together, mostly on one core.

Without the detailed router, the steps before it would take about 19 minutes on 8 cores, since only pin
access, global placement and part of the repair use more than one. The cell count is what would move every
one of these figures (``logic-cells`` on the pending list).

The bench's own wall-time figure was never printed, because the bench was stopped. The step times above come
from the flow's logs.

Earlier runs
------------

The first run on the pipelined RTL (commit 4a2e7ab, 4 cores, same load) used the settings before this
section's changes. Synthesis took 80 s, the floorplan 61 s, placement 166 s, the clock tree with hold repair
228 s and global routing 493 s, of which 439 s were the router's pin access (25 CPU minutes). Its pin access
in detailed routing had run 4 minutes when the run was stopped. With placement parasitics after global
routing it missed setup by 395 ps on the reset paths into the RX synchronisers, 262 ps on ``clk`` (a ripple
chain of FAx1 cells), 216 ps on ``clk_ser`` and 80 ps on the RX clocks, and the hold repair had added 1,338
buffers. Those misses led to the changes in ``doc/failures/flow-adder-map.rst``,
``flow-reset-crossing.rst`` and ``flow-checker-input-crossing.rst``, and the crowded ports to
``flow-port-slots.rst``.

Before the RTL was pipelined, the run of 45356e3 took 18 minutes from synthesis to global routing on 4 cores.
Detailed routing's first iteration took 26 more minutes and ended with 10,004 violations, and the run was
stopped in the second iteration. With placement parasitics it missed setup by up to 1,809 ps
(``doc/failures/flow-logic-depth.rst``).
