Slicer aperture over 8 ps
=========================

The aperture is the spread of step times over which a step across the threshold moves the decision, from
90 % to 10 % of its weight. With the first 3-fin nmos calibration switch the timing bench gave 15.1 ps at ss
on the top reference and 11.0 and 11.6 ps on the other two, against the 8 ps of the timing budget. The
bench's own step edge (5.4 ps from 10 to 90 % at ss) is inside those figures.

The 4/1 transmission gate that replaced the switch moved the aperture at ss to 14.4 ps on the top reference
and to 11.6 and 11.2 ps on the other two (failure note "Slicer calibration switch sized by its time
constant").

Not fixed. The aperture misses 8 ps at the top reference at tt (10.2 ps) and at all three references at ss,
and meets it at ff (7.9 ps at worst). The lane's eye figures come from the transistor slicer and so include it.
