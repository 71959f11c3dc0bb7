Strobe steps at the tap boundaries on crossed corners
=====================================================

The code sweep (``benches/blocks/strobe_dly_codes.py --crossing``) fails at three of the four crossed corners.
At xa (ss, 0.665 V, 0 °C, passives 1.15) the largest step is 4.01 ps, at the 31 to 32 boundary, against the
3 ps of the slow corner. At xb (ff, 0.665 V, 100 °C, passives 0.85) and xc (ss, 0.665 V, 100 °C, passives
0.85) the steps across four or five of the seven tap boundaries are negative, down to -0.92 ps and
-1.12 ps, so the line is not monotonic. Inside a tap every step stays positive. At xd (ff, 0.735 V, 0 °C,
passives 1.15) the line is monotonic with a largest step of 3.84 ps, which no row limits at a fast corner.

The tap step is the 1.27 kOhm chain resistor times the gate of the next stage, so it follows rscale. The
fine step is a varactor charged by an inverter, so it follows the transistors and the temperature only. The
step across a tap boundary is the tap step less seven fine steps, and it stays between 0 and 3 ps only
while the two track. The locked corners move them together (slow transistors with slow passives, fast
with fast), and the crossings pull them apart:

.. list-table:: Mean fine step, mean tap step and the boundary steps (schematic, code sweep)
   :header-rows: 1

   * - corner
     - fine step (ps)
     - tap step (ps)
     - boundary steps (ps)
   * - xa
     - 1.77
     - 15.5
     - 2.5 to 4.0
   * - xb
     - 1.96
     - 13.3
     - -0.92 to 0.29
   * - xc
     - 2.12
     - 14.4
     - -1.12 to 0.48
   * - xd
     - 1.64
     - 14.7
     - 2.69 to 3.84

Scaling the varactors does not help. On the mean steps, monotonic steps at xc need the fine step 3 %
smaller, and 3 ps at xa needs it 1 % larger, before the spread between taps is counted. Any such change
also moves the locked corners, so the cell was left as it is. A fix has to make both steps depend on the
same things, for instance a tap step set by transistors alone with its range held at ff by more taps, or
fine loads that scale with the chain's resistors. The case stands on the pending list as
``crossed-strobe_dly``.

The duty error most likely has the same cause. The 805 Ohm resistor in the first inverter's pull-down
centres the high time against the transistors' own rise and fall mismatch, so it too holds only while
resistors and transistors track. The worst duty error is 1.93 ps at xa, 1.94 ps at xc and 3.10 ps at xd
(-2.4 ps already at code 0) against the 1 ps target, which tt already misses (``strobe-duty``).
