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

A weight-w leg is w unit legs. Every device's fin count is multiplied by the weight and the series
resistor is divided by it, so the simulator sees twelve leg instances. ``cells/tx_leg.sp`` holds the
pull-up leg ``tx_leg`` and the pull-down leg ``tx_leg_down``, which have the same kind of selector and
differ in its size, the predriver and the switch (the failure note "Driver leg written with a conditional"
says why they are two subcircuits). The unit leg was sized by ``sizing/tx_driver.py`` from the triode tables.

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
both rules (failure note "Pull-up leg at exactly two thirds resistor share"). The resistor then sets the tt 50 Ohm code to 40, which
leaves headroom in the 6-bit range at the slow corner and 14 and 27 for the level 1 and level 2
codes. The switches are slvt because they need about 14 % fewer fins than lvt for the same share, which
trims the pad capacitance and the predriver load. Their extra leakage, about 20 uA at most for the
whole array at ss and 100 C, is small against the line current.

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

The codes come from ``tx_driver_dc``, which forces the pad with a source, turns each leg on alone and
adds the legs' currents to find, at each corner, the code whose chord puts the pad at k*VDD/6 into
50 Ohm (pull-up chord k/150 S at level k, pull-down (3-k)/150 S). The 50 Ohm codes are the pull-up code
whose array alone gives 50 Ohm chord with the pad at VDD/2 (level 3) and the pull-down code whose array
alone gives 50 Ohm small-signal with the pad at 0 (level 0). Doubling the wire load does not move them.

.. list-table:: Codes from tx_driver_dc (schematic, pre-layout)
   :header-rows: 1

   * - corner
     - 50 Ohm pull-up
     - 50 Ohm pull-down
     - pu0 to pu3
     - pd0 to pd3
   * - tt
     - 40
     - 40
     - 0, 14, 27, 40
     - 40, 27, 13, 0
   * - ss
     - 49
     - 48
     - 0, 17, 33, 49
     - 48, 32, 16, 0
   * - ff
     - 33
     - 34
     - 0, 11, 22, 33
     - 34, 22, 11, 0

Results
-------

DC figures come from ``tx_driver_dc`` and timing and power from ``tx_driver_tran`` (generated by
``python3 sizing/tx_driver.py --bench``). The transient drives msb and lsb from kit inverters (INVx3)
fed through 50 Ohm by 15 ps PWL edges, with twelve preamble symbols and then 127 PRBS7 symbols at
12 GBd, and loads the pad with pad_esd (200 fF) and 50 Ohm to vss. Its codes are the tt level codes at
every corner, so at ss and ff the levels are off their targets (level 3 at 298 and 402 mV) and the line
power follows. The gate-delay spread covers 76 edges: each leg's first toggle on each level transition
after the preamble, timed from the msb or lsb port crossing (the later one when both change) to the
switch-gate crossing at VDD/2.

.. list-table:: Schematic (transistor netlist, pre-layout) results
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss
     - ff
     - tt, wire 2
     - ss, wire 2
     - ff, wire 2
   * - r_pu40_half_ohm
     -
     - 50.0
     - 61.5
     - 41.4
     - 50.0
     -
     -
   * - r_pd40_zero_ohm
     -
     - 49.9
     - 59.8
     - 41.9
     - 49.9
     -
     -
   * - worst leg small/large
     - 1.10
     - 1.058
     - 1.096
     - 1.038
     - 1.058
     -
     -
   * - smallest resistor share
     - 0.667
     - 0.717
     - 0.683
     - 0.727
     - 0.717
     -
     -
   * - c_pad_ff, driving (off)
     - 30
     - 50.5 (65.9)
     - 47.4 (65.2)
     - 53.5 (66.8)
     - 52.0 (67.7)
     -
     -
   * - gating_skew_ps
     - 3.0
     - 3.6
     - 6.1
     - 3.5
     - 5.9
     - 9.6
     - 4.8
   * - gate delays, ps
     -
     - 50.9 to 54.5
     - 65.8 to 71.9
     - 41.7 to 45.2
     - 51.8 to 57.6
     - 66.8 to 76.5
     - 42.3 to 47.1
   * - msb_lsb_skew_ps
     - 3
     - 1.7
     - 2.0
     - 1.7
     - 1.7
     - 2.0
     - 1.7
   * - pad_rise_ps / pad_fall_ps
     -
     - 9.7 / 9.6
     - 12.6 / 11.9
     - 7.7 / 7.8
     - 9.8 / 9.6
     - 12.6 / 12.0
     - 7.8 / 7.9
   * - power_predriver_uw
     - 1500 at tt
     - 998
     - 845
     - 1245
     - 1009
     - 856
     - 1258
   * - power_line_uw
     -
     - 3056
     - 2346
     - 3862
     - 3055
     - 2344
     - 3862
   * - c_msb_ff, c_lsb_ff
     - 1.5
     - 0.75
     - 0.66
     - 0.89
     - 0.75
     - 0.66
     - 0.88

The output resistance meets its codes at every corner, the resistor share and the small/large ratio
hold, and the msb/lsb skew, the predriver power and the input capacitance are within their limits.
Two figures miss. The gate-delay spread is 3.6 ps at tt and 6.1 ps at ss against 3 ps, and it grows
with doubled wire (failure note "Switch-gate delay spread over its limit"). The capacitance the driver
adds at the pad is about 50 fF driving and 66 fF with every leg off, against 30 fF (failure note
"Driver capacitance at the pad above its limit"). At ff the predriver takes 1.25 mW, and doubled wire
adds about 1 % to it.

What was run
------------

Every figure above is from the schematic, simulated with

* ``python3 -m breakoutdq.deck benches/blocks/tx_driver_dc.sp --corner tt|ss|ff``, and at tt with
  ``--wire 2``;
* ``python3 -m breakoutdq.deck benches/blocks/tx_driver_tran.sp --corner tt|ss|ff``, each with and
  without ``--wire 2``. The transient takes about 75 to 95 CPU seconds at each corner.

Not run: layout or extracted parasitics, device mismatch, supply noise, a real channel (the 50 Ohm to
vss stands in for the far end), the transient at ss and ff with that corner's own codes, and the DC
bench at ss and ff with doubled wire (the DC figures do not depend on wire except the pad
capacitance). The ZQ search itself runs elsewhere on a copy of tx_driver. A DC operating point of the
driver converges in about 70 iterations (0.1 s) with ``.options gminsteps=0 noopiter``. With the
defaults it takes several times as long (failure note "Slow DC operating point of tx_driver").
