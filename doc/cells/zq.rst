zq: calibration front end
=========================

The zq block holds two copies of the driver's legs and one comparator. Replica A drives the ZQ pad, where
the board's 50 Ohm ±1 % resistor (R_ZQ) goes to vss, and replica B drives node_b, an internal node with
nothing else on it. Each replica has eight pull-up and eight pull-down legs under 8-bit codes. Bits 2 to 7
are the driver's legs of weight 1 to 32, and bits 0 and 1 add legs of weight 1/4 and 1/2, so the replicas
search in quarter steps of a driver code. The comparator is the project's slicer. in_sel picks its input
(the pad or node_b), ref_sel picks one of three taps at vdd/6, vdd/3 and vdd/2, and cmp is 1 when the
selected node is above the tap plus the comparator's offset and trim.

The calibration logic walks the codes on cmp alone. For k = 3, 2, 1 it searches pu_a into R_ZQ, with
every pull-down off, until the pad crosses V_k = k vdd/6 (in_sel = 0, ref_sel = k - 1). For k = 2, 1 it
then holds pu_b at that code c_k and searches pd_b until node_b crosses V_k (in_sel = 1), which gives d_k.
At tt the crossings come out at c_1 = 33, c_2 = 81, c_3 = 161 and d_1 = d_2 = 163 (table below). By the
fixed ratios of the Four-level ZQ sequence these give the driver codes PU = 0, 14, 27, 40 and, before the
touch-up of the pull-down, PD = 41, 27, 14, 0. tx_driver_dc finds 0, 14, 27, 40 and 40, 27, 13, 0 for the
driver itself.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - pu_a0 to pu_a7, pd_a0 to pd_a7
     - in, static
     - replica A's pull-up and pull-down code, 1 = leg on, bit 0 weight 1/4 and bit 7 weight 32
   * - pu_b0 to pu_b7, pd_b0 to pd_b7
     - in, static
     - replica B's codes, the same way
   * - in_sel
     - in, static
     - comparator input: 0 = ZQ pad (replica A), 1 = node_b (replica B)
   * - ref_sel0, ref_sel1
     - in, static
     - reference tap: 0 = vdd/6, 1 = vdd/3, 2 (and 3) = vdd/2
   * - clk
     - in
     - comparator clock, decides on the rising edge and resets while low
   * - cal
     - in, static
     - slicer calibration switch, 1 ties the comparator input to the reference
   * - t0 to t5
     - in, static
     - offset trim, sign-magnitude (t5 = 1 for negative), a positive trim lowers the threshold
   * - cmp
     - out
     - decision, held from one rising clk edge to the next
   * - zq
     - pad
     - replica A's node, the ZQ pad with R_ZQ to vss on the board
   * - vdd, vss
     - supply
     -

The logic keeps one trim for each tap and presents the one that ref_sel selects on t0 to t5, because the
offset differs by a few millivolts from tap to tap. Every code and select input drives gates only.

Replicas
--------

Each leg is the driver leg's switch and series resistor from ``cells/tx_leg.sp``, driven from its code bit
by a static predriver (one inverter for the pull-up, two for the pull-down). The selection logic of the
driver leg is left out, because a replica leg has only one code bit.

.. list-table::
   :header-rows: 1

   * - leg
     - switch
     - resistor
     - reason
   * - pull-up, weight w = 1 to 32
     - pmos_slvt, 15 w fins
     - 1540/w Ohm x rscale
     - the driver's leg
   * - pull-up, 1/2 and 1/4
     - 8 and 4 fins
     - 3135 and 6285 Ohm x rscale
     - nearest fin count, resistor set for the weight's conductance at tt
   * - pull-down, w = 1 to 32
     - nmos_slvt, 9 w fins
     - 1450/w Ohm x rscale
     - the driver's leg
   * - pull-down, 1/2 and 1/4
     - 5 and 2 fins
     - 3015 and 5505 Ohm x rscale
     - nearest fin count, resistor set for the weight's conductance at tt

A fractional leg's switch carries a different share of the leg than in a whole leg, so its resistor is not
simply 2 or 4 times the unit one. The values put the leg's tt conductance at its weight within 0.5 % from
vdd/6 to vdd/2. Over the corners the fractional legs stay within 1.6 % of their weight, which is 0.004 of a
unit leg, so the calibration model of ``breakoutdq/zq.py`` (the weight-1 leg scaled by 1/4 and 1/2) holds.
The predrivers run at a fan-out near 15, since the codes are static and only have to settle within a
comparator cycle. The block contains 175 transistors: 64 in each replica, 33 in the slicer and 14 in the
selects.

Comparator and references
-------------------------

A 6 kOhm string from vdd to vss gives the taps (3 kOhm above vdd/2 and three 1 kOhm units below), each with
200 fF to vss. Two levels of 8-fin nmos_slvt switches pick a tap, nmos only because every tap is at or below
vdd/2. The input select is a pair of 4-fin transmission gates, since the pad and node_b can sit anywhere
between the rails while a search runs. The string takes 82 uW at tt.

Both comparator inputs see a select switch of a few kOhm followed by a large capacitance that recovers within
a cycle (the pad, node_b or a tap). Two earlier cuts show why: a capacitor on the reference node only gave
offsets of -17 to -30 mV, and capacitors behind the switches on both sides remembered the last decision by
5.4 mV (failure notes "ZQ comparator decoupled on one input only" and "ZQ comparator that remembered its
last decision").

Results
-------

The bench is ``breakoutdq/zq_block.py`` (``python3 -m breakoutdq.zq_block --corner tt``). It drives every
code, select and trim bit from a bench source through 50 Ohm into a kit INVx1, and the clock from a pulse
with 25 ps edges through 50 Ohm into a kit INVx4, at 750 MHz. The ZQ pad carries pad_esd (200 fF) and, where
it is not forced, R_ZQ or a 50 Ohm source. cmp is loaded with 1 fF and its wire. The runs are:

* legs: one DC sweep of the pad and node_b from 0 to vdd in 5 mV steps, with every pull-up leg on in one
  copy and every pull-down leg in another, records each leg's resistor current (the model's tables), and an
  AC point at vdd/3 on a copy with every leg off gives the pad and node_b capacitance;
* points: the crossing codes c_k and d_k are found from those tables, and the codes either side of each are
  simulated as operating points with R_ZQ on the pad;
* thresholds: the pad level at which the first decision after a long reset turns, by bisection, at each tap
  and at trims 0, +31 and -31, and the memory (the threshold after a decision 30 mV above it, less the one
  after a decision 30 mV below, one cycle earlier) at the vdd/3 tap;
* staircase: the pad climbs five levels one smallest code step apart about each tap's threshold, one level a
  cycle, and comes back down. The comparator resolves a code step when its decisions turn once each way, at
  the same level or at most one step apart, and the decision time is taken at the turn, where the overdrive is
  below one step;
* faults: pu_a goes from 255 to 0 with the pad open, and pu_a stays at 255 with the pad shorted to vss, each
  read at the vdd/6 tap;
* decay: the open pad left floating from vdd with the clock stopped, for its time constant.

.. list-table:: Schematic results (``python3 -m breakoutdq.zq_block --corner C``)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - c_1 / c_2 / c_3, pull-up codes of replica A into R_ZQ
     - 33 / 81 / 161
     - 41 / 100 / 197
     - 27 / 67 / 133
   * - pad below / at c_k (mV), k = 1
     - 114.9 / 118.0
     - 110.2 / 112.5
     - 119.3 / 123.1
   * - pad below / at c_k (mV), k = 2
     - 232.0 / 234.0
     - 221.0 / 222.5
     - 243.4 / 245.8
   * - pad below / at c_k (mV), k = 3
     - 349.9 / 351.0
     - 331.8 / 332.7
     - 366.6 / 368.0
   * - pad at pull-up 255 (mV)
     - 430.7
     - 376.0
     - 484.2
   * - d_1 / d_2, pull-down codes of replica B
     - 163 / 163
     - 197 / 197
     - 136 / 137
   * - node_b below / at d_k (mV), k = 1
     - 117.0 / 116.4
     - 111.1 / 110.6
     - 122.9 / 122.1
   * - node_b below / at d_k (mV), k = 2
     - 233.9 / 232.9
     - 221.9 / 221.2
     - 245.3 / 244.1
   * - smallest code step at a crossing (mV)
     - 0.61
     - 0.48
     - 0.76
   * - tables against the simulated nodes, A / B (uV)
     - 1.0 / 1.0
     - 1.0 / 1.4
     - 0.5 / 0.9
   * - fractional legs off their weight, pull-up 1/4 / 1/2 (%)
     - 0.30 / 0.48
     - 0.92 / 1.08
     - 0.20 / 0.19
   * - fractional legs off their weight, pull-down 1/4 / 1/2 (%)
     - 0.73 / 0.51
     - 1.54 / 1.14
     - 0.37 / 0.25
   * - taps (mV)
     - 116.7 / 233.3 / 350.0
     - 110.8 / 221.7 / 332.5
     - 122.5 / 245.0 / 367.5
   * - offset at each tap, trim 0 (mV)
     - 1.58 / 2.99 / -0.76
     - 0.76 / 2.40 / -0.87
     - 2.17 / 3.81 / -0.41
   * - trim step at each tap (mV)
     - 1.96 / 1.82 / 1.96
     - 2.04 / 1.88 / 1.94
     - 2.10 / 1.87 / 1.92
   * - trim sign
     - -1
     - -1
     - -1
   * - memory, vdd/3 tap, threshold after a 1 less after a 0 (mV)
     - 0.09
     - -0.19
     - 0.19
   * - staircase turn up / down, vdd/6 tap (steps)
     - -1 / -1
     - -1 / -1
     - -1 / +0
   * - staircase turn up / down, vdd/3 tap (steps)
     - -1 / -1
     - -1 / -1
     - -1 / -1
   * - staircase turn up / down, vdd/2 tap (steps)
     - +0 / +0
     - -1 / -1
     - +0 / +0
   * - decision time at the turn, taps 1 / 2 / 3 (ps)
     - 37.1 / 38.8 / 63.1
     - 59.7 / 67.4 / 72.6
     - 31.1 / 28.6 / 43.2
   * - pad / node_b capacitance (fF)
     - 269.6 / 67.7
     - 299.3 / 67.5
     - 240.6 / 68.6
   * - open pad 3.5 cycles after code 0 (mV)
     - 698.1
     - 649.4
     - 739.8
   * - open pad rest voltage (mV)
     - 638.8
     - 648.3
     - 472.0
   * - open pad time constant (ns)
     - 30.92
     - 1.16
     - 233.18
   * - open pad decisions reading 1, of 3
     - 3
     - 3
     - 3
   * - shorted pad current at pull-up 255 (mA)
     - 21.6
     - 16.4
     - 27.7
   * - shorted pad decisions reading 1, of 4
     - 0
     - 0
     - 0
   * - misses
     - 0
     - 0
     - 0
   * - CPU, whole bench (s)
     - 541
     - 488
     - 547

At every corner replica A's pull-up alone crosses V_1, V_2 and V_3 inside the 8-bit range (c_3 = 197 at ss
leaves 58 codes), replica B's pull-down crosses V_1 and V_2, and the simulated nodes either side of each
crossing agree with the leg tables within 2 uV. The smallest code step at a crossing is the pull-down's at
V_1 (0.48 mV at ss). The staircase rows give the lowest level that read 1, in steps from the first-decision
threshold. Both ways turn at the same level, except the vdd/6 tap at ff, where they are one step apart, and
the memory stays within 0.2 mV, so the comparator resolves one code step at every tap. The offsets before
trim are -0.9 to 3.8 mV, about two trim steps at most, and the trim step is 1.8 to 2.1 mV. If the trim is
linear near zero, that leaves about 1 mV after trim, but only trims 0 and ±31 were simulated.

The open pad does not decay to vss. The off pull-up legs (slvt) leak more than the off pull-down legs, so a
floating pad settles well above vdd/2 (0.47 V at ff, 0.64 V at tt, 0.65 V at ss) and the comparator keeps
reading 1 at every tap. An open pad therefore shows as a pull-up search that walks to code 0 and still
reads 1, which the logic must end with an error. The shorted pad reads 0 at pu_a = 255, and the search ends
at the top code.

Model parameters
----------------

``zq_block.parameters`` writes the model's "zq" entry to ``build/zq_block/CORNER/zq_parameters.json``. The
leg tables are replica A's, on the 5 mV grid of the sweep, with up the current a pull-up leg sources into
the node and down the current a pull-down leg sinks from it. refs_v are the simulated taps. offset_v is the
mean of the three taps' offsets, and the entry adds offset_by_ref_v with each one. The threshold is
ref + offset + trim_sign x trim_step x trim, with trim signed from -31 to 31, so trim_sign is -1. open_leak_s
is the time the floating pad takes to cover 1 - 1/e of its way from vdd to its rest voltage (the table's
"rest voltage", which is not in the schema). hysteresis_v is the memory above.

What was run
------------

Every figure above is from the schematic (pre-layout, estimated wire loads) in ngspice 45, one run a corner
at the commit that added this note, and every check passed at every corner (no misses). The bench takes
490 to 550 CPU seconds a corner on a loaded machine, most of it in the 1 ps threshold and staircase runs.

.. list-table:: CPU seconds of each deck (ngspice, one thread)
   :header-rows: 1

   * - deck
     - tt
     - ss
     - ff
   * - legs
     - 11
     - 4
     - 10
   * - points
     - 6
     - 53
     - 9
   * - thresholds
     - 263
     - 200
     - 263
   * - staircase
     - 224
     - 209
     - 229
   * - faults
     - 21
     - 14
     - 21
   * - decay
     - 16
     - 8
     - 15
   * - whole bench
     - 541
     - 488
     - 547

The threshold and staircase runs use a 1 ps time step. Against 1 ps, a 2 ps step moved the thresholds by
0.1 to 0.3 mV and a 5 ps step by up to 0.8 mV, so the offsets carry a few tenths of a millivolt of numerical
error. The first-decision threshold and the staircase can differ by a step for that reason and because the
staircase includes the clock's history.

Not run: the input select's node_b path for offset (the offset is measured through the pad), device mismatch
(the mismatch bench of the comparator at its three taps is not built), doubled wire loads, supply noise,
a ref_sel change while the clock runs (the taps' settling), a full search by the logic on the transistors,
and R_ZQ at its ±1 % ends.
