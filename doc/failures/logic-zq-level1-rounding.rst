Level 1 resistance after the ZQ rounding
========================================

With the fitted ss parameters the logic's ZQ gave PU1 = 16 and PD1 = 29, and the driver read 56.5 Ohm at level 1
on the ss blocks run, against 45 to 55 Ohm. Each pull-up code came from the middle of its dither (c1 = 39.5
quarter steps at ss), and 5c1/3 in driver steps is 16.46, which rounds down. The touch-up then lowered PD1 to
hold the level, and the resistance at level 1 moves about 6 % a PU1 code.

The pull-up searches now keep the upper turn point, the first code that reaches the level. At ss that gives
c1 = 40, PU1 = 17 and PD1 = 33, the codes that the transistor stand-in search had found (50.8 Ohm). tt and ff
keep their codes. Level 1 still has only about one PU1 code of margin at ss.
