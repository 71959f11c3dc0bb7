Open ZQ pad decaying to VSS
===========================

Fault 3 let a floating ZQ pad leak to VSS. The transistor zq block shows otherwise: the off pull-up legs leak
more than the off pull-down legs, so an open pad rests at 0.47 to 0.65 V, above every reference tap, with a
time constant of 1.2 to 233 ns. On the model the open pad then read 0 where the cell reads 1, and the search
walked the other way.

The ``zq`` entry now takes ``open_rest_v`` (0 V when absent), and fault 3 decays towards it. The logic bench
keeps one open-pad case at each rest, 0 V and 0.639 V (the tt figure), and both must end in a ZQ error with
the driver codes kept.
