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

The flow now skips the stock repair (``SKIP_CTS_REPAIR_TIMING = 1``) and ``flow/post_cts.tcl`` repairs hold
alone, allowing setup to get worse, since a hold miss fails at any clock rate.
