Strobe duty error over 1 ps at tt
=================================

The code sweep at tt has a worst duty error of 1.24 ps, at code 55, while ss and ff stay within 0.90 and 0.99 ps.
The two fine nodes cancel the varactor loads to first order, but the second fine inverter sees the slowed edge of
the first and the first sees the sharp k1 edge, and the residue grows with the fine code: negative at ss,
positive at tt and ff. Together with a drift along the taps this spans about 2.2 ps over the corners, and the
duty trim can only move it as a whole.

Not fixed. The next things to try are a fine cell whose first inverter sees an edge as slow as the second's, and
splitting the largest varactor weight unevenly between the two nodes.
