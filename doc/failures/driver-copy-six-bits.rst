Calibration on a 6-bit copy of the driver
=========================================

The first run of the ZQ sequence searched 6-bit codes on a copy of tx_driver, the driver's own resolution. At
tt it gave c_1 = 8 for the level-1 pull-up, where the exact value lies near 8.3, so PU1 = 5 c_1 / 3 rounded to
13 was 6 % weak. The pull-down touch-up of step 5 then set the level right by weakening PD1, and level 1's
output resistance came out at 55.8 Ohm, above the 55 Ohm limit, with the other levels within 51 Ohm.

The sequence searches the replicas' 8-bit codes, as the plan's ZQ block will: the copy is read in quarter steps,
its two extra legs being the weight-1 leg scaled by 1/2 and 1/4, and the level codes are rounded to 6 bits only
after the fixed ratios. Level 1 then came to 47.9 Ohm at tt and all levels to 47.9 to 52.9 Ohm over the three
corners.
