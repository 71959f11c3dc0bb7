First cut of the leg gating
===========================

The first tx_driver had one-fin selectors scaled with the weight, msb as the inner select on the
pull-down legs and lsb on the pull-up legs (to balance the select-line loads), and a one-fin pass gate
as the delay element in each true/complement split. The switch-gate delays spread over 19 ps at tt.
The true msb line lagged its complement by 10 ps, and in a later cut the lsb lines lagged the msb lines
by 13 ps, so on 2-to-1 and 1-to-2 steps the legs followed the intermediate level (0 or 3) first and the
switch gates glitched. With msb and lsb arriving together the spread was still 11 ps. Part of it was a
4 ps misalignment inside each true/complement pair. The rest came from the selector itself: an
inner-select transition has to charge the selector's internal node as well, so it comes 3.5 to 5 ps
after an outer one, and with the inner select swapped between the two sides that offset appears with
both signs. The weight-1 legs were up to 3 ps slower again from the fixed 0.15 fF wire on every net.

The fix was to make lsb the inner select on every leg, to let the msb lines arrive about 2 ps after the
lsb lines so the two kinds of transition meet, to size the selectors and predrivers per weight with a
constant that carries the wire, and to rebuild the select-line drivers with four stages and a pass gate
sized to one inverter delay. The remaining spread is in the note "Switch-gate delay spread over its limit".
