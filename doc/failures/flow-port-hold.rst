Port delays counted from the clock port
=======================================

The first constraints gave every input its delay against the clock at the port. After the clock tree was
built, the tree's own latency stood between that edge and every register, and hold repair found 3,597
endpoints with hold violations, the worst at -306 ps on ``zq.cmp_sync[0]`` behind ``zq_cmp``. Repairing them
would have put about 300 ps of delay buffers behind every input.

The block outside the logic is clocked from the same tree, so its edges come at the registers' mean clock
arrival, not at the port. The constraints now take each port's clock from ``at_mean_arrival`` (from
``/opt/signoff/sdc.tcl``), which gives the plain clock before the tree and a reference register at the mean
arrival after it, and ``flow/post_cts.tcl`` reads the constraints again once the tree is built.
