Slicer latch that remembered its last decision
==============================================

The first slicer drove a NOR set-reset latch straight from the comparator outputs, with the output-driven
PMOS at the q end of each NOR stack. That PMOS is on during reset, and whether its channel was charged
depended on the latch state, so out_p and out_n carried different loads after a one than after a zero. At ss
the comparator then repeated its previous decision for a 10 mV input of the other sign, and q stopped toggling
on an alternating pattern.

Moving the output-driven PMOS to the vdd end of the stack removed the state dependence but left the latch two
NOR delays slow on a rising q (70 ps from clk at ss). The latch is now an inverter on out_n driving a q
pull-up, an NMOS on out_p pulling q down and a weak keeper, so each output sees a gate whose source sits on a
rail whatever q holds. The decision memory left is 0.5 mV or less (Slicer, Results).
