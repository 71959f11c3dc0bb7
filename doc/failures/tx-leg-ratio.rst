Pull-up leg at exactly two thirds resistor share
================================================

The first pull-up unit leg was sized to the two-thirds rule alone, which gives 14 slvt fins and
1500 Ohm. At its worst operating point (ss, level 1, 5/6 of the supply across the leg) the switch then
sits at about 180 mV, where its small-signal resistance is about 1.4 times its chord resistance, so the
leg's small-signal resistance came out 12 % above its large-signal one instead of within 10 %. The pmos
is further into its knee than the nmos at the same share, so the two-thirds share alone is not enough
for it. We went to 15 fins and 1540 Ohm, which holds the ratio at 1.10 and the share at 0.70, and
sizing/tx_driver.py now checks both rules at every corner and level before it picks a fin count.
