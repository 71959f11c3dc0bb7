Layer adjustment without effect
===============================

``flow/config.mk`` set ``ROUTING_LAYER_ADJUSTMENT = 0.3`` to give global routing more of each layer. The asap7
platform sets ``FASTROUTE_TCL`` to its own ``fastroute.tcl``, and the floorplan step then sources that file,
which fixes the adjustment at 0.25 for M2 to M7 and never reads the variable. The setting had no effect on any
run. It was removed, and global routing at 0.25 ended with no overflow on any layer (M2 and M3 about half used).
