ZQ replica swept over every code
================================

The first zq bench swept replica A's pull-up code from 0 to 255 in a DC sweep, with the code bits from
behavioural sources of the swept code through kit inverters, as the ladder bench does. Every point had to
flip predrivers and switches at once, 244 of the 1021 points fell back to gmin stepping, and the sweep took
7 minutes of CPU at tt.

The bench now takes the leg currents from one sweep of the node voltage, finds each crossing code from
them, and simulates only the two codes either side of each crossing as operating points. Those agree with
the tables within 2 uV. Source stepping ended in NaN on that six-copy operating point, so that one deck
steps gmin instead (``noopiter`` alone), which converges in 5 to 50 s.
