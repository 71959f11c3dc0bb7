Serialiser bench operating point
================================

The serialiser bench first failed before the transient began: gmin stepping and source stepping both gave up
on the operating point. The latches of tx_retime are dynamic, so with the clocks standing still at time zero
many held nodes connect only to transistors that are off, and they have no DC path at all. A 1 GOhm shunt on
every node (the rshunt option) got tt through, but once tx_driver was added the operating point at ss went to
NaN again; 100 MOhm converged there only after gmin stepping.

The bench now starts from rest with uic and checks words from word 2 on, after every latch has been written at
least once. Any deck that contains tx_retime, the lane included, needs either uic or a shunt on every node.
