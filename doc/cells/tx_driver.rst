tx_driver: PAM-4 voltage-mode driver
====================================

The driver is a source-series-terminated voltage-mode transmitter made of six pull-up and six
pull-down legs, binary weighted 1, 2, 4, 8, 16 and 32. Each leg picks its own code bit for the
current level with a 4:1 transmission-gate selector, drives its FinFET switch through a predriver and
reaches the pad through a series resistor. The level index is 2*msb + lsb. For each level k the
calibration holds a 6-bit pull-up code pu{k} and a 6-bit pull-down code pd{k}, and with the right codes
the driver is a 50 Ohm source of k*VDD/3, so the pad sits at k*VDD/6 into a 50 Ohm ground termination.

All figures below come from the schematic (transistor netlist, pre-layout) simulated in ngspice 45
with the kit's BSIM-CMG models. The runs are ``python3 -m breakoutdq.deck benches/blocks/<bench>.sp
--corner <corner> [--wire 2]`` from the repository root.

Unit leg and resistor split
---------------------------

A weight-w leg is w unit legs: every device's fin count is multiplied by the weight and the series
resistor is divided by it, so the simulator sees twelve leg instances. ``cells/tx_leg.sp`` holds the
pull-up leg ``tx_leg`` and the pull-down leg ``tx_leg_down``, which have the same kind of selector and
differ in its size, the predriver and the switch (see doc/failures/driver-leg-conditional.rst for why
they are two subcircuits). The unit leg was sized by ``sizing/tx_driver.py`` from the triode tables.

.. list-table::
   :header-rows: 1

   * - side
     - switch
     - resistor
     - worst operating point
     - resistor share there
     - small/large there
   * - pull-up
     - pmos_slvt, 15 fins
     - 1540 Ohm x rscale
     - ss, level 1 (5/6 VDD across the leg)
     - 0.70
     - 1.10
   * - pull-down
     - nmos_slvt, 9 fins
     - 1450 Ohm x rscale
     - ss, level 2 (VDD/3 across the leg)
     - 0.68
     - 1.03

The series resistor carries at least two thirds of a leg's resistance at the leg's largest
drain-source voltage, over every level the leg can be used in and every corner. That keeps the
switch in deep triode, so a leg's small-signal resistance stays within 10 % of its chord resistance
and the level codes found with the chord also give close to 50 Ohm small-signal. The pull-up legs see
the most voltage at level 1, where the pad is at VDD/6, and the pull-down legs at level 2. For the
pmos the two-thirds share alone left the ratio at 1.12, so the script takes the fewest fins that meet
both rules (see doc/failures/tx-leg-ratio.rst). The resistor then sets the tt 50 Ohm code to 40, which
leaves headroom in the 6-bit range at the slow corner and about 13 and 27 for the level 1 and level 2
codes. The switches are slvt because they need about 12 % fewer fins than lvt for the same share, which
trims the pad capacitance and the predriver load. Their extra leakage (under 20 uA for the whole array
at ss and 100 C) is small against the line current.

Selection and predriver
-----------------------

The code bits are static, so each leg selects among its four bits the way a lookup table does: lsb
(the inner select) passes d0/d1 and d2/d3 onto two internal nodes, and msb (the outer select) passes
one of those to the predriver. Every leg uses lsb as the inner select. An inner transition has to
charge the internal node as well, which makes it about 2 ps slower than an outer one, so the msb lines
are made to arrive about 1.5 ps after the lsb lines, which brings the two kinds of transition together
at the switch gates. The selector passes the code bit itself, so the pull-down leg follows it with two
inverters and the pull-up leg with one (its switch is on with the gate low). The pull-down selector is
larger to make up for the extra stage.

Fins scale with the weight, but every internal net carries the same 0.15 fF of wire, which would make
the small legs slow. Each stage therefore gets a few extra fins that do not scale (the "+ n" in the
cell), sized so a weight-1 stage sees about the same load per fin as a weight-32 one. The sizes started
from the delay-table taper that ``sizing/tx_driver.py`` prints and were then trimmed on the simulated
spread of the switch-gate delays.

Select lines
------------

tx_driver buffers msb and lsb itself. Each input goes through a small inverter and a second stage,
then splits: two more inverters drive the true line, and a pass gate that stands in for one inverter
delay feeds the inverter that drives the complement line. The lsb lines load four selector gates a leg
and the msb lines two, about 62 fF against 18 fF. Rather than scale the msb chain down, which left it
sensitive to the fixed wire load and let the msb and lsb lines drift apart over the corners, both chains
are the same and each msb line carries a dummy gate load (500 nmos and 500 pmos fins) that makes up the
difference with a little to spare. That puts the msb lines about 1.5 ps behind the lsb lines at every
corner. Both inputs take about 0.75 fF.

Ports and parameters
--------------------

.. list-table:: tx_leg (pull-up) and tx_leg_down (pull-down)
   :header-rows: 1

   * - port or parameter
     - meaning
   * - inner, innerb
     - inner select and its complement (the lsb lines l, lb)
   * - outer, outerb
     - outer select and its complement (the msb lines m, mb)
   * - d0 to d3
     - the leg's code bit for levels 0 to 3, static, 1 = leg on
   * - pad
     - pad, through the series resistor
   * - vdd, vss
     - supplies
   * - weight
     - 1, 2, 4, 8, 16 or 32; multiplies every fin count and divides the resistor
   * - ajf, pjf
     - junction area and perimeter of one fin, left at their defaults

tx_driver has the ports ``msb lsb pu0_0 ... pu3_5 pd0_0 ... pd3_5 pad vdd vss``: the 24 pull-up bits
level-major with bit 0 the weight-1 leg, then the 24 pull-down bits, then the pad. Leg xpu{b} takes
pu0_b to pu3_b on d0 to d3 and xpd{b} takes pd0_b to pd3_b. tx_driver contains 220 transistors: 90 in
the pull-up legs (15 each), 102 in the pull-down legs (17 each), 24 in the select-line drivers and
4 dummy loads.

Codes
-----

RESULTS_CODES

Results
-------

RESULTS_TABLE

What was run
------------

RESULTS_RUNS
