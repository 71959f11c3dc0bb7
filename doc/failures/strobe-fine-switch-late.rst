Strobe varactors switched into the next edge
============================================

With 4-fin fine inverters and 11-fin varactor units, and the varactor lines driven through 16-fin drivers, the
fine loads at ss were still moving when the next falling edge reached the fine cell. Falls after a step came out
up to 9 ps wrong, and the code sweep saw steps of -2 and +7 ps.

The fine cell is now fed by k1, uses 3-fin inverters with 8-fin units, and opens the fine window on fb, so the
varactor lines switch once the cell has settled and before the next fall. At ss the first period after a large
varactor change is still up to 2.2 ps off, and the second is clean.
