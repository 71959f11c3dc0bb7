Flow repair stuck on the logic's deepest paths
==============================================

With the stock timing repair after the clock tree, the flow found 970 endpoints with setup violations, the
worst at -1809 ps on ``strobe_engine.strobe_value``. Its first 30 iterations, over a few minutes, took the worst
slack to -1565 ps, still on the same endpoints, before the run was stopped. The worst paths are long chains of
half adders in strobe_scan and the per-cycle decode and count of dq_rx (see ``flow-logic-depth.rst``), which
sizing and buffering cannot bring near the period, so the repair would have run far past the flow's twelve
minutes for no result.

The crossings between the 16 RX clocks and the word side were first written as one pair of exceptions for each
ordered pair of clocks, about 560 in all, which made every timing update slower. They are now four
exceptions for each RX clock, each naming all of the other clocks at once.

The flow then skipped the stock repair (``SKIP_CTS_REPAIR_TIMING = 1``), and ``flow/post_cts.tcl`` repaired
hold alone. On the pipelined RTL that left setup misses of up to 262 ps after the tree, because nothing
repaired setup with wires. Once the adders went to ABC (``flow-adder-map.rst``) and the reset and checker input
paths were cut (``flow-reset-crossing.rst``, ``flow-checker-input-crossing.rst``), ``post_cts.tcl`` went back to
the flow's ``repair_timing_helper`` for setup and hold. On the run of a9215ee it found 651 endpoints under its
20 ps margin, the worst at -131 ps, and left the worst slack at -14 ps on ``clk_ser`` after 308 s on 4 cores
(see ``doc/flow.rst``). Reading the constraints again on the built tree took most of the rest of the step's 641 s,
since each of the 18 calls of ``at_mean_arrival`` times the whole design again after the exceptions before it
(``flow-run-time.rst``).
