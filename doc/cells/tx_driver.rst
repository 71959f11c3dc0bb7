tx_driver: PAM-4 voltage-mode driver
====================================

The driver is a source-series-terminated voltage-mode transmitter made of six pull-up and six
pull-down legs, binary weighted 1, 2, 4, 8, 16 and 32. tx_driver decodes msb and lsb once into four
one-hot level lines, and every leg picks its own code bit for the current level with four tristate
inverters, drives its FinFET switch through a predriver and reaches the pad through a series resistor.
The level index is 2*msb + lsb. For each level k the calibration holds a 6-bit pull-up code pu{k} and a
6-bit pull-down code pd{k}, and with the right codes the driver is a 50 Ohm source of k*VDD/3, so the
pad sits at k*VDD/6 into a 50 Ohm ground termination.

All figures below come from the schematic (transistor netlist, pre-layout) simulated in ngspice 45
with the kit's BSIM-CMG models. The block runs are ``python3 -m breakoutdq.deck
benches/blocks/<bench>.sp --corner <corner> [--wire 2]`` from the repository root.

Unit leg and resistor split
---------------------------

A weight-w leg is w unit legs. Every device's fin count is multiplied by the weight and the series
resistor is divided by it, so the simulator sees twelve leg instances. ``cells/tx_leg.sp`` holds the
pull-up leg ``tx_leg`` and the pull-down leg ``tx_leg_down``, which share the kind of gating and differ
in the code inputs, the predriver and the switch (the failure note "Driver leg written with a
conditional" says why they are two subcircuits). The unit leg was sized by ``sizing/tx_driver.py`` from
the triode tables.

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
both rules (failure note "Pull-up leg at exactly two thirds resistor share"). The resistor then sets the
tt 50 Ohm code to 40, which leaves headroom in the 6-bit range at the slow corner and 14 and 27 for the
level 1 and level 2 codes. The switches are slvt because they need about 14 % fewer fins than lvt for
the same share, which trims the pad capacitance and the predriver load. Their extra leakage, about
20 uA at most for the whole array at ss and 100 C, is small against the line current.

Level gating
------------

The code bits come from the logic's registers, so they must drive gates only. In each leg, level k has
a tristate inverter whose data input is the leg's code bit for that level and whose enables are the
level line ``level{k}`` (nmos) and its complement ``level{k}b`` (pmos). The four tristates share one
output node z, which the predriver inverts onto the switch gate. Exactly one level line is high at a
time, so z always carries the current level's bit. In every tristate the enable sits next to z and the
static code bit next to the rail, so the code line sees nothing but a gate and never carries the leg's
switching current (failure note "Code lines carrying the leg's current").

The polarity works out so that both sides have the same two stages after the level lines:

.. list-table::
   :header-rows: 1

   * - side
     - tristate input
     - z
     - switch gate
   * - pull-up
     - the complement of the code bit, from a one-fin static inverter in the leg
     - the code bit
     - its complement (pmos on low)
   * - pull-down
     - the code bit
     - its complement
     - the code bit (nmos on high)

For example, on a 0-to-2 step a pull-up leg with pu0 = 0 and pu2 = 1 has z held low by its level-0
tristate. level0 falls and level2 rises, the level-2 tristate pulls z up through its pmos, and the
predriver pulls the switch gate low. A leg whose bit is the same at both levels sees its z driven to the
same value by both tristates and does not move.

We chose tristates over a NAND2 per level into a NAND4 for two reasons. A NAND4's four inputs sit at
different depths of its series stack, so each level would switch the leg at its own delay, as the
serialiser's first NAND mux did (failure note "Serialiser mux stack position"). And a NAND4 pulls its
output to 0 whenever two level lines are low at once, so on every step each leg whose bit is 1 at both
levels would drop out briefly. The four tristates are identical, and a short gap between two level lines leaves z holding
its charge.

Fins scale with the weight, but every internal net carries the same 0.15 fF of wire. Each device gets a
few extra fins that do not scale (the "+ n" in the cell), sized so that z carries about 0.6 fF a
tristate nmos fin at weight 1 as at weight 32. The pull-up predriver is 3:4 fins a weight into the pmos
switch gate (0.86 fF a weight) and the pull-down predriver 2:2 into the nmos switch gate (0.59 fF a
weight), which brings the two sides' gate edges within about 2 ps of each other.

Each tristate's stack node on the side that its code bit turns off floats while the tristate is
disabled. After power-up it sits wherever leakage put it, so the first time a level is used its legs
switch up to 3 ps late. From then on the node holds the charge of its last use, and the later edges
keep their usual delay. The transient bench therefore visits every level in its preamble before it
measures (failure note "Stack nodes of the level tristates").

Level decoder
-------------

tx_driver buffers msb and lsb itself. Each input goes through a small inverter and a second stage,
then splits: two more inverters drive the true line (m, l), and a pass gate that stands in for one
inverter delay feeds the inverter that drives the complement line (mb, lb). Level k and its complement
are then each one gate and one inverter from those four lines: level k = NOT(NAND2) of its true inputs
and level{k}b = NOT(NOR2) of their complements. Each NAND2 and NOR2 is built as two stacks with the
inputs in both orders, so an msb edge and an lsb edge meet the same gate. Every one of m, mb, l and lb
feeds two NAND2 and two NOR2 inputs, so the msb and lsb chains are identical and carry the same load.

.. list-table:: Decoder loads at tt (``sizing/tx_driver.py``)
   :header-rows: 1

   * - net
     - gate fins
     - load
     - fan-out of its driver
   * - level{k}
     - 264
     - 16.5 fF
     - 3.1
   * - level{k}b
     - 390
     - 21.9 fF
     - 2.4
   * - m, mb, l, lb
     - 408
     - 24.2 fF
     - 3.0

The complement line's pass gate (14 fins) was trimmed so that the complement lines cross within 1 ps
of the true lines at tt, and the NOR path is larger than the NAND path so that level{k}b falls within
1.5 ps of level{k} rising. The msb-to-lsb skew at the gating is the largest difference, for the same
kind of level-line edge, between a step where only msb changes and one where only lsb does.

Supply decoupling
-----------------

Steps out of level 3 and from level 2 to level 1 change the driver's supply current by up to 17 mA
within a few picoseconds (the transient bench peaks at 13.2 mA at tt and 16.8 mA at ff). tx_driver
carries 200 pF (times cscale) from vdd to vss, which supplies that step for one UI (83 ps) with 7 mV
(1 % of VDD) of droop: 17 mA x 83 ps / 7 mV = 202 pF. The capacitor is ideal because ASAP7 has no capacitor
device. Every bench feeds the driver from an ideal source, so no run here shows the droop itself.

Ports and parameters
--------------------

.. list-table:: tx_leg (pull-up) and tx_leg_down (pull-down)
   :header-rows: 1

   * - port or parameter
     - meaning
   * - level0 to level3
     - one-hot level lines, high for the current level
   * - level0b to level3b
     - their complements
   * - d0 to d3
     - the leg's code bit for levels 0 to 3, static, 1 = leg on, gates only
   * - pad
     - pad, through the series resistor
   * - vdd, vss
     - supplies
   * - weight
     - 1, 2, 4, 8, 16 or 32; multiplies every fin count and divides the resistor
   * - ajf, pjf
     - junction area and perimeter of one fin, left at their defaults

tx_driver has the ports ``msb lsb pu0_0 ... pu3_5 pd0_0 ... pd3_5 pad vdd vss``, in the same order as
before: the 24 pull-up bits level-major with bit 0 the weight-1 leg, then the 24 pull-down bits, then
the pad. Leg xpu{b} takes pu0_b to pu3_b on d0 to d3 and xpd{b} takes pd0_b to pd3_b. Every code port
drives gates only: a pull-up bit one fin on each side of its static inverter, and a pull-down bit the two
stack devices of one tristate (162 fins in the weight-32 leg). tx_driver contains 364 transistors:
162 in the pull-up legs (27 each), 114 in the pull-down legs (19 each), 24 in the select lines and
64 in the decoder.

Codes
-----

The codes come from ``tx_driver_dc``, which forces the pad with a source, turns each leg on alone and
adds the legs' currents to find, at each corner, the code whose chord puts the pad at k*VDD/6 into
50 Ohm (pull-up chord k/150 S at level k, pull-down (3-k)/150 S). The 50 Ohm codes are the pull-up code
whose array alone gives 50 Ohm chord with the pad at VDD/2 (level 3) and the pull-down code whose array
alone gives 50 Ohm small-signal with the pad at 0 (level 0). The switches and resistors did not change
with the gating, and the codes at all three corners came out as before.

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
``python3 sizing/tx_driver.py --bench``). Both benches drive every code bit from its own kit inverter
(INVx1) on the driver's supply, and msb and lsb from kit inverters (INVx3). The transient feeds those
inverters through 50 Ohm with 15 ps PWL edges, sends eighteen preamble symbols (a 0-3 step, then every
level once) and then 127 PRBS7 symbols at 12 GBd, and loads the pad with pad_esd (200 fF) and 50 Ohm to
vss. Its codes are the tt level codes at every corner, so at ss and ff the levels are off their targets
(level 3 at 298 and 402 mV) and the line power follows. The gate-delay spread covers 76 edges: each
leg's first toggle on each level transition after the preamble, timed from the msb or lsb port crossing (the later one when both change)
to the switch-gate crossing at VDD/2.

.. list-table:: tx_driver_tran, schematic (transistor netlist, pre-layout)
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss
     - ff
     - tt, wire 2
   * - gating_skew_ps
     - 3.0
     - 3.4
     - 5.5
     - 3.3
     - 3.8
   * - switch-gate delays, ps
     -
     - 54.7 to 58.1
     - 71.4 to 76.9
     - 44.6 to 47.8
     - 55.6 to 59.4
   * - msb_lsb_skew_ps
     - 3
     - 1.8
     - 1.8
     - 1.8
     - 1.8
   * - level-line delays, ps
     -
     - 38.1 to 41.6
     - 49.6 to 53.9
     - 31.3 to 34.5
     - 38.9 to 42.4
   * - line_pair_ps (level line against its complement)
     -
     - 3.3
     - 3.6
     - 3.1
     - 3.3
   * - settled levels 0 / 1 / 2 / 3, mV
     -
     - 0.0 / 119.4 / 235.4 / 349.9
     - 0.5 / 100.3 / 199.0 / 297.7
     - 0.0 / 138.3 / 271.7 / 402.1
     - 0.0 / 119.4 / 235.4 / 349.9
   * - pad_rise_ps / pad_fall_ps
     -
     - 9.7 / 10.3
     - 12.6 / 12.9
     - 7.7 / 8.6
     - 9.8 / 10.3
   * - power_predriver_uw
     - 1500 at tt
     - 928
     - 792
     - 1143
     - 940
   * - power_line_uw
     -
     - 3075
     - 2365
     - 3883
     - 3076
   * - supply_peak_ma
     -
     - 13.2
     - 10.1
     - 16.8
     - 13.2
   * - c_msb_ff, c_lsb_ff
     - 1.5
     - 0.75, 0.75
     - 0.66, 0.66
     - 0.89, 0.89
     - 0.75, 0.75
   * - CPU seconds
     -
     - 249
     - 257
     - 281
     - 249

The msb-to-lsb skew, the predriver power and the input capacitance are within their limits, and with
INVx1 code drivers every level settles where it did with ideal rails (349.9 mV for level 3 at tt). The
gate-delay spread is 3.4 ps at tt, 5.5 ps at ss, 3.3 ps at ff and 3.8 ps at tt with doubled wire against
3 ps, down from 3.6, 6.1, 3.5 and 5.9 ps with the transmission-gate selector (failure note "Switch-gate
delay spread over its limit").

At ss with doubled wire (one run of ``tx_driver_tran``, schematic, 232 CPU s) the spread is 6.7 ps, the
msb-to-lsb skew 1.9 ps and the pad edges 12.7 ps rising and 12.9 ps falling.

.. list-table:: tx_driver_dc, schematic (transistor netlist, pre-layout)
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss
     - ff
   * - r_pu40_half_ohm
     -
     - 50.0
     - 61.5
     - 41.4
   * - r_pd40_zero_ohm
     -
     - 49.9
     - 59.8
     - 41.9
   * - worst leg small/large
     - 1.10
     - 1.058
     - 1.096
     - 1.038
   * - smallest resistor share
     - 0.667
     - 0.717
     - 0.683
     - 0.727
   * - c_pad_ff, driving (off)
     - 30
     - 52.2 (65.9)
     - 57.2 (65.2)
     - 53.5 (66.8)
   * - CPU seconds
     -
     - 258
     - 281
     - 246

The output resistance meets its codes at every corner, and the resistor share and the small/large ratio
hold. The capacitance the driver adds at the pad is still over 30 fF (failure note "Driver capacitance
at the pad above its limit").

.. list-table:: benches/pin.py at each corner, schematic (transistor netlist, pre-layout)
   :header-rows: 1

   * - corner
     - pu0 to pu3 (ZQ)
     - pd0 to pd3 (ZQ)
     - rlm (at least 0.95)
     - rout level 0 / 1 / 2 / 3, Ohm (45 to 55)
   * - tt
     - 0, 14, 27, 40
     - 41, 29, 14, 0
     - 0.9952
     - 48.7 / 47.9 / 50.8 / 51.1
   * - ss
     - 0, 17, 33, 49
     - 48, 33, 16, 0
     - 0.9989
     - 49.9 / 50.8 / 52.9 / 51.9
   * - ff
     - 0, 11, 22, 33
     - 34, 22, 11, 0
     - 0.9951
     - 49.3 / 51.8 / 51.9 / 51.0

Every rlm and rout figure holds its limit. The codes are those that the ZQ sequence in
``breakoutdq/zq.py`` finds on a copy of the driver at that corner.

What was run
------------

Every figure above is from the schematic. These were run, each once, with the CPU seconds of the whole
run:

* ``python3 -m breakoutdq.deck benches/blocks/tx_driver_tran.sp --corner tt|ss|ff``, and at tt with
  ``--wire 2`` (249, 257, 281 and 249 s). The transient took 75 to 95 s a corner with the
  transmission-gate selector, and the 364 transistors and 50 kit inverters make it about three times as
  long.
* ``python3 -m breakoutdq.deck benches/blocks/tx_driver_dc.sp --corner tt|ss|ff`` (258, 281 and 246 s).
* ``benches/pin.py blocks --corner ss`` and ``--corner ff`` (356 and 359 s), and
  ``benches/pin.py lane --corner tt`` (2121 s in all), whose blocks part gives the tt row of the last
  table. Its lane deck (1308 s, against 1011 s on the first lane) gave 0 bit errors in 254 bits
  compared, an eye of 51.4 mV and 0.437 UI at the slicer input and 0.271 pJ/bit. The lane drives each code bit from a kit INVx1 on vdd_tx.

Not run: the transient at ss and ff with doubled wire, the DC bench with doubled wire, the lane at ss and
ff, a supply network behind the driver (so the droop that the decoupling holds was not simulated),
layout or extracted parasitics, and device mismatch. The ZQ search runs elsewhere on a copy of tx_driver,
whose code bits and msb and lsb now also come from kit inverters. A DC operating point of the driver uses
``.options gminsteps=0 noopiter`` (failure note "Slow DC operating point of tx_driver").
