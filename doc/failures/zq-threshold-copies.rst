ZQ threshold runs on many copies at once
========================================

To cut the cost of the zq bench's threshold bisections, we tried one transient with two zq copies for each tap
and trim, 18 in all, each pair set a few millivolts either side of the expected threshold. The threshold was
taken as the zero of the comparator's output difference (out_n less out_p), interpolated between the pair at the
last instant before regeneration left its linear range. Three things went wrong at tt:

* The copies shared the bench's static ``lo`` and ``hi`` rails, one kit INVx1 each. in_sel drives the input
  transmission gate's pmos gate directly, so the kickback of every copy lands on the same rail. The vdd/6
  threshold moved about 1 mV: a pair 0.4 mV apart around the one-copy threshold (1.35 mV above the tap) read 1
  and 1. With its own rails for each copy, the same pair read 0 and 1.
* The interpolated zero depends on the instant chosen. Over the linear part of the regeneration it moved by
  0.3 mV for a pair 0.4 mV apart, and by 1 to 1.5 mV for pairs 10 to 100 mV apart, against a bisection
  resolution of 0.12 mV.
* The second pass, 18 copies at new levels, stopped with "timestep too small" in its operating point.

The bench keeps one copy and bisects on the decisions, as before. It saves its time with brackets that start
near the answer and with the memory run's bracket narrowed to 1.5 mV (``doc/cells/zq.rst``, Cost of the bench).
