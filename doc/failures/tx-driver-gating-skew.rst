Switch-gate delay spread over its limit
=======================================

The switch-gate delays must agree within +-1.5 ps (a 3 ps spread) over every leg and level transition.
The final driver spreads 3.6 ps at tt, 6.1 ps at ss and 3.5 ps at ff (tx_driver_tran), and 5.9 ps at tt
with the wire doubled. Three things set the spread. On the steps where msb and lsb both change
(0-3, 1-2) both levels of the selector switch at once and the select-line ramps act in series, so
those steps come late or early against single-bit steps. The complement lines are driven through the
pass gate and have slower edges than the true lines (about 11 against 8 ps, 20-80 % at tt), so a
rising and a falling selector transition differ. The wire constants in the small legs are whole fins,
so the weight-1 and weight-2 legs keep a fraction of a picosecond of their own. All three grow at ss
and with doubled wire, where the edges slow and the fixed loads weigh more.

The sizes were trimmed on the simulated spread at tt and ss together, which took it from 19 ps in the
first cut to the figures above, and making the msb and lsb chains the same (with a dummy load on the
msb lines) brought the msb-to-lsb skew to 1.6 to 2.0 ps at every corner. Closing the rest needs sharper
and symmetric complement edges, for example a complement generator that does not pass through a pass
gate, and the driver is already at its 220-device budget. This is left open.
