Shared tie cells
================

The floorplan step gives each tied pin its own tie cell, so the set pins of the 1,694 flip-flops with an
asynchronous reset (DFFASRHQNx1 has both) cost 1,697 TIEHI cells, about 6 % of the placed cells. We tried to
share them by turning off the stock step (``SKIP_REPAIR_TIE_FANOUT``) and calling ``repair_tie_fanout
-max_fanout 16`` after the floorplan instead. It still inserted 1,697 cells, so the option does not limit the
tie cells' fanout in this OpenROAD, and the change was taken out again. The run of a9215ee in ``doc/flow.rst``
had it in and placed the same number of tie cells as the stock step.
