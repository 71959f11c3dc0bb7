Reference ladder
================

The ladder gives the three slicer thresholds. An 8 kOhm string runs from vdd through a 4 kOhm top resistor
to vdd/2 and then through eight 500 Ohm segments to vss. Each threshold has its own tap: two 8:1 pass trees
pick the ends of one segment by the code's top three bits, a 320 kOhm sub-string of eight resistors hangs
across that segment, and a third 8:1 tree picks one of its eight taps by the bottom three bits. The threshold
is therefore about code/64 x vdd/2, in steps of 5.5 mV at tt. Each output carries 200 fF of decoupling against
the slicers' kickback.

The sub-strings load their segment by 0.16 %, so the taps of one threshold do not move when another threshold's
code changes. The pass switches are 2-fin slvt nmos, since every tap lies at or below vdd/2 and the top tap
still sees 0.33 V of gate drive at ss. The six switches in series with a sub-string add about 25 kOhm, which
would shorten the sub-string's span, so its last resistor is 15 kOhm instead of 40 kOhm and the step across
a segment boundary matches the fine step (see the failure note "Reference ladder step at a segment boundary").
Each tap inverts its six code bits locally, so the logic drives one polarity.

``sizing/ref_ladder.py`` derives the string, sub-string and switch sizes from the gm/ID tables and checks the
cell with ``--check``. The ladder has 162 transistors: 42 pass switches and 12 inverter devices a threshold.

.. list-table:: Results (schematic, ``python3 -m breakoutdq.deck benches/blocks/ref_ladder.sp --corner C``)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - largest step (mV)
     - 5.66
     - 5.65
     - 5.94
   * - smallest step (mV)
     - 4.40
     - 4.54
     - 4.52
   * - code 0 (mV)
     - 1.08
     - 1.42
     - 1.07
   * - code 63 (mV)
     - 346.1
     - 328.4
     - 363.6
   * - one tap against another at the same code (mV)
     - 0.07
     - 0.07
     - 0.07
   * - static power (uW)
     - 66
     - 52
     - 87

The same runs with ``--wire 2`` give the same figures, since the ladder is static. Code 0 sits 1 mV above vss
through the off switches of the other leaves. The bench sweeps the code of thresholds 0 and 2 and the
complement of thresholds 1, so each code is read on two taps.
