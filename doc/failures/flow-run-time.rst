Flow run time
=============

The plan gives the flow twelve minutes on 8 cores. The run recorded in ``doc/flow.rst`` took far longer on 4
cores. Synthesis, floorplan and placement took about 5 minutes together. The clock tree step took 5.8 minutes
(95 s for the tree, 230 s for reading the constraints again on the built tree and repairing hold), and
global routing took 5.8 minutes, of which 295 s (19 CPU minutes) were the router's pin access. Detailed
routing was slower still.

The logic maps to 24,271 cells at synthesis and about 32,000 after buffering and hold repair, well above the
plan's 15,000, and it has about 3,300 signal pins. The floorplan step adds 3,310 TIEHI cells, one for the
unused set pin of each flip-flop, because the kit's only flip-flop with an asynchronous reset
(DFFASRHQNx1) also has an asynchronous set. Since 0329056 only the driver codes, the state of the engines and
the synchronisers keep an asynchronous reset, 1,694 flip-flops in all (``flow-logic-depth.rst``), so that
step adds about 1,600 fewer tie cells. Timing-driven and routability-driven placement, the stock
setup repair after the tree and the incremental repair after global routing are already off. What remains is
the size of the logic (see the pending row ``logic-cells``) and the time of the router itself.

On the pipelined RTL the biggest single item before detailed routing was the router's pin access, 410 to
439 s of wall time and about 25 CPU minutes on 4 cores in global routing, which the detailed router then did
again. It grows with the number of placed cells (31,560 on the first run of 4a2e7ab, 226 to 233 different
cell and orientation patterns). The detailed router now reuses the access points that global routing stored
(``-no_pin_access``), which removes the second pass. The clock tree step grew to 641 s once it repaired setup
over every violating endpoint (308 s) and the constraints gained the per-pin false paths, which slowed the
constraint reading on the built tree from about 100 s to about 280 s. Each ``at_mean_arrival`` times the whole
design again, and a new exception before it makes that a full update. With the false paths set after the last
``at_mean_arrival``, reading the constraints on the same ``4_cts.odb`` by hand took 96 s instead of 283 s, with
the same slacks.

