Driver capacitance at the pad above its limit
=============================================

The driver adds about 52 fF at the pad while driving and 66 fF with every leg off (tx_driver_dc, tt,
6 GHz), against a limit of 30 fF. It was 50.5 fF before the level gating was rebuilt, with the same switches
and resistors. At ss it now reads 57 fF driving against 47 fF before, while the all-off figure (65 fF) did
not move, so the change is in the legs that are on. We did not trace it further. The switch drains sit
behind the series resistors, but a unit leg's resistor (about 1.5 kOhm) times its drain capacitance is
under a picosecond, so all of it shows at the pad. Each fin carries about 0.042 fF at its drain, and three
quarters of that is the junction sidewall (the project's 68 nm of perimeter a fin at the model's default
sidewall capacitance). The fin count itself is set by the resistor-share and small/large rules together
with a tt 50 Ohm code of 40: 24 fins a unit weight, 1512 in all. Going from lvt to slvt switches took
about 14 % off, and that is as far as the cell can go within those rules. Meeting 30 fF needs the limit,
the junction rule or the share rule to change, which is for the lane budget to decide. With the 200 fF
pad_esd the pad sees about 250 fF instead of 230 fF.