Driver leg rules at slow transistors with fast passives
=======================================================

At xc (ss, 0.665 V, 100 °C, passives 0.85) ``tx_driver_dc`` gives a worst leg small/large ratio of 1.193
against 1.10 and a smallest resistor share of 0.610 against two thirds, both taken at each leg's worst
operating point (the pad at vdd/6 for a pull-up, vdd/3 for a pull-down). The series resistor is 15 % low
there while the switch is as weak as at ss, so the switch takes 39 % of the leg and sits further into its
knee. The locked ss
corner has the same switch with resistors 15 % high, which is why the rules hold there (0.683 and 1.096).
The codes still land inside the range (pu3 = 40, pd0 = 39), and the 50 Ohm codes measure 50.4 and 50.2 Ohm
at their own pad voltages.

The ZQ search calibrates the chord, so a leg whose small-signal resistance is 19 % above its chord leaves
the output resistance at level 1 higher than the calibration aims for. A rough estimate from the two
ratios puts it near 54 Ohm, inside the 45 to 55 Ohm row, but no bench measured output resistance at the
trained codes on this corner. More switch fins or a larger resistor would restore the share, but both move
the codes and the pad capacitance at the locked corners (the capacitance is already over its limit), so
the cell was left as it is and the case stands on the pending list as ``crossed-tx_driver``.
