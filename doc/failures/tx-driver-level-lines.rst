Level lines out of step
=======================

The first cut of the level decoder spread the switch-gate delays over 7.8 ps at tt (tx_driver_tran),
against 3.6 ps for the selector it replaced. Two things in the decoder caused it. The complement lines mb
and lb crossed about 3 ps before the true lines m and l, because the 24-fin pass gate that stands in for an
inverter delay was too strong for the lighter select lines, so a level line rose 3 ps earlier when it was
released by a complement edge than by a true one. And the complement level lines lagged their true lines by
2 to 4 ps, because the NOR2 and inverter that drive them saw 390 fins of tristate pmos against 264 of nmos
on the true lines. The tristate whose level turns on takes z over from the one whose level turns off, so a
late complement line delayed every z rise and made the old tristate fight the new one on every z fall.

The pass gate went down to 14 fins and the NOR2 and its inverter up (nor 32:44, inverter 56:100), with the
select-line inverters at 60:75. The true and complement level lines now turn on within about 1.5 ps of
each other at tt and ss, the msb-to-lsb skew at the level lines is 1.8 ps, and the spread is in the note
"Switch-gate delay spread over its limit".
