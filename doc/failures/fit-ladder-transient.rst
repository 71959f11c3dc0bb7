Ladder code step stops the solver at ff
=======================================

The first fit measured each tap's time constant from a transient: the code bits stepped from kit inverters fed
through 50 Ohm, and a straight line through log |v - v_final| gave the time constant. It ran at tt and ss, but at
ff it stopped at the code edge with "Timestep too small", and slower 100 ps code edges, gear integration and a
shorter step limit each failed as well, at tt too.

The time constant now comes from one AC point at 1 MHz with the codes held (12, 36 and 52, each in the middle of
a sub-string): a tap is a single pole, so tau = -Im(Z) / (w Re(Z)). It agrees with the transient where that ran,
17.5, 18.2 and 18.7 ns against 17.3, 18.1 and 18.8 ns at tt, and 23.4, 24.8 and 25.8 ns against 23.2, 24.6 and
25.9 ns at ss, and it costs under a CPU second instead of 6 to 8.
