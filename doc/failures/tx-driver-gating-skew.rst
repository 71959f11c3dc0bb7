Switch-gate delay spread over its limit
=======================================

The switch-gate delays must agree within +-1.5 ps (a 3 ps spread) over every leg and level transition.
With the level tristates the driver spreads 3.4 ps at tt, 5.5 ps at ss, 3.3 ps at ff and 3.8 ps at tt
with the wire doubled (tx_driver_tran, 76 edges), against 3.6, 6.1, 3.5 and 5.9 ps for the
transmission-gate selector before it. The msb-to-lsb skew at the level
lines is 1.8 ps at both corners. Three things set what is left. The pull-up legs switch about 1.5 ps (tt)
to 2.5 ps (ss) after the pull-down legs, mostly on their rising gate edges, where the pull-up predriver's
pmos charges the larger pmos switch gate. Steps where msb and lsb both change (0-3, 1-2) come about 1 ps
late, because both inputs of the level NAND2 and NOR2 move at once and their ramps act in series. And a
leg's z can fight briefly with the tristate that is turning off when the outgoing complement line is
late, which the NOR path was sized against (note "Level lines out of step"). The first two grow at ss,
where the edges slow.

Closing the rest needs the pull-up and pull-down gate edges trimmed against each other at tt and ss
together, and sharper select-line edges for the two-bit steps. Each trial of the transient bench costs
about 250 CPU seconds, and this cut stopped at the figures above. This is left open.
