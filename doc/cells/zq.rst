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
it is not forced, R_ZQ or a 50 Ohm source. cmp is loaded with 1 fF and its wire. The first four runs below
give the model's entry, and they are all that ``--model-only`` and the blocks bench run. The other three check
the cell.

* legs: one DC sweep of the pad and node_b from 0 to vdd in 5 mV steps, with every pull-up leg on in one
  copy and every pull-down leg in another, records each leg's resistor current (the model's tables), and an
  AC point at vdd/3 on a copy with every leg off gives the pad and node_b capacitance;
* offsets: the pad level at which the first decision after a long reset turns, by bisection, at each tap with
  trim 0, and the memory (the threshold after a decision 30 mV above it, less the one after a decision 30 mV
  below, one cycle earlier) at the vdd/3 tap;
* trims: the same at trims +31 and -31 of each tap;
* decay: the open pad left floating from vdd with the clock stopped, for its time constant;
* points: the crossing codes c_k and d_k are found from the leg tables, and the codes either side of each are
  simulated as operating points with R_ZQ on the pad;
* staircase: the pad climbs five levels one smallest code step apart about each tap's threshold, one level a
  cycle, and comes back down. The comparator resolves a code step when its decisions turn once each way, at
  the same level or at most one step apart, and the decision time is taken at the turn, where the overdrive is
  below one step;
* faults: pu_a goes from 255 to 0 with the pad open, and pu_a stays at 255 with the pad shorted to vss, each
  read at the vdd/6 tap.

Each bisection starts from a bracket that the cell's own spread allows, and the bench fails when a bisection
ends at either end of its bracket, since the threshold then lies outside it. The offset is searched within
7.5 mV of its tap in 7 halvings (0.12 mV at the end), a trim of ±31 within the span that a trim step of 1.2 to
2.6 mV a code gives about the trim-0 threshold, in 8 halvings (0.17 mV), and the memory within 1.5 mV of the
vdd/3 threshold in 5 halvings (0.09 mV).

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

The blocks bench takes the model's "zq" entry from this cell. ``fit.zq_front_end`` runs
``zq_block.model_entry`` at the bench's corner (decks ``zq_legs``, ``zq_offsets``, ``zq_trims`` and ``zq_decay``
in the bench's folder), and the ZQ sequence of ``breakoutdq/zq.py`` runs on the same leg tables to give the
codes of the fit's driver runs. A run by hand writes the entry to ``build/zq_block/CORNER/zq_parameters.json``.

.. list-table:: The "zq" entry
   :header-rows: 1

   * - key
     - value
   * - ``volts``, ``up_on``, ``up_off``, ``down_on``, ``down_off``
     - replica A's leg currents, 8 bits on the 5 mV grid of the sweep, up the current a pull-up leg sources into
       the node and down the current a pull-down leg sinks from it
   * - ``r_zq_ohm``
     - 50 Ohm, the bench part
   * - ``pad_cap_f``, ``node_cap_f``
     - the AC point of the legs run
   * - ``refs_v``
     - the taps at the operating point
   * - ``offsets_by_ref_v``, ``offset_v``
     - each tap's offset at trim 0, and their mean
   * - ``trim_step_v``, ``trim_sign``
     - the mean of the three taps' steps, and -1 because a positive trim lowers the threshold
   * - ``hysteresis_v``
     - minus the memory, or 0 when the memory is positive, because the model lowers its threshold after a 1
       and cannot raise it
   * - ``open_rest_v``
     - where the off legs' currents balance on replica A's pad
   * - ``open_leak_s``
     - the time the floating pad takes to cover 1 - 1/e of its way from vdd to ``open_rest_v``

The model's threshold is ref + offset + trim_sign x trim_step x trim, with trim signed from -31 to 31.

What was run
------------

Every figure in the results table is from the schematic (pre-layout, estimated wire loads) in ngspice 45, one
run a corner of the whole bench at the commit that added this note, and every check passed at every corner (no
misses). That bench bisected every threshold in one deck, which took 490 to 550 CPU seconds a corner on a
loaded machine, most of it in the 1 ps threshold and staircase runs.

.. list-table:: CPU seconds of each deck of that first bench (ngspice, one thread)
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

Cost of the bench
-----------------

The blocks bench runs the model's part of this bench at every corner, so we cut it down without giving up any
resolution. The cell checks (points, staircase and faults) stay in the run by hand and are left out of the
blocks bench. The three bisections now start from brackets of 15 mV, 43 mV and 3 mV instead of 60 mV, 200 mV and
6 mV, and end as narrow or narrower than before, and the open pad's decay is sampled at 500 points instead of
2000. The ten memory runs (two clock cycles at a 1 ps step, about 1,500 time points each) still take most of the
offsets deck, about half of the model's runs.

.. list-table:: The bench at tt before and after, current cells (schematic)
   :header-rows: 1

   * - figure
     - whole bench, before
     - model's runs, after
   * - offset at each tap (mV)
     - 1.348 / 2.637 / -0.996
     - 1.348 / 2.637 / -0.996
   * - trim step at each tap (mV)
     - 1.978 / 1.846 / 2.029
     - 1.979 / 1.845 / 2.029
   * - memory (mV)
     - 0
     - 0
   * - open pad rest (V) / time constant (ns)
     - 0.6388 / 30.90
     - 0.6388 / 30.89
   * - CPU s: legs, thresholds (offsets + trims), decay
     - 9.9, 233.6, 9.0
     - 7.6, 101.2 + 51.9, 2.5
   * - CPU s: points, staircase, faults
     - 6.0, 213.9, 14.2
     - not run
   * - CPU s, whole run
     - 486.6
     - 163.2

The "before" column is ``python3 -m breakoutdq.zq_block --corner tt`` at commit 7a24571 and the "after" column
``--model-only`` at the commit that added this section, both on a machine shared with other runs. The offsets
differ from the results table above because the cells have changed since that table was made.

The whole bench by hand at tt, checks included, then took 384.8 CPU s (staircase 190.5) with no misses, and its
staircase, decision time and fault figures came out as in the "before" run.

.. list-table:: Attempts at a cheaper threshold deck, tt
   :header-rows: 1

   * - attempt
     - outcome
   * - two copies a tap and trim in one transient (18 copies), threshold at the zero of the output difference
     - 84 CPU s for the first pass, thresholds off by up to 1.4 mV, second pass without an operating point
       (failure note "ZQ threshold runs on many copies at once"), not kept
   * - a breakpoint every picosecond in the two decision windows of the memory runs, and steps of up to 5 or
       20 ps between them
     - 1,566 and 1,388 time points against 1,518 with 1 ps throughout, and 6.6 and 8.9 CPU s a run against 5.4,
       because the solver keeps short steps through the reset phase, not kept
   * - brackets near the answer, decay at 500 points, model's runs apart from the checks
     - 163 CPU s against 487, every figure within the old bisection's resolution, kept

In the blocks bench
-------------------

We ran ``benches/pin.py blocks --corner tt|ss|ff`` once a corner with the zq block's entry, and compare it with
the blocks part of main's lane runs of the same day, whose "zq" entry was still the driver copy and the slicer
run. The ZQ sequence on the zq block's leg tables finds the same codes as on the driver copy at every
corner. The logic's codes on the model move by one pull-down code at levels 1 and 2, because the model now has
the zq comparator's own offset at each tap and its own trim step. Every rlm and rout figure stays inside its
limit. The CPU figure is the whole blocks bench, training on the model included. The tt run came before two
later changes to the bench, the sign of ``hysteresis_v`` and gmin stepping in the leg deck, and ss before the
second. Neither changes those entries, since the memory at tt is 0 and the leg deck gives the same tables
either way (failure notes "ZQ comparator memory written with the wrong sign" and "ZQ leg deck without an
operating point at ff").

.. list-table:: The zq entry at each corner (schematic, blocks bench)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - offset at each tap (mV)
     - 1.348 / 2.637 / -0.996
     - 0.520 / 2.056 / -1.343
     - 1.816 / 3.340 / -0.645
   * - trim step, mean of the taps (mV)
     - 1.951
     - 2.000
     - 1.997
   * - memory (mV) / hysteresis_v (mV)
     - 0 / 0
     - -0.19 / 0.19
     - +0.28 / 0
   * - open pad rest (V) / time constant (ns)
     - 0.639 / 30.9
     - 0.648 / 1.17
     - 0.472 / 233.4
   * - pad / node_b capacitance (fF)
     - 269.9 / 67.7
     - 299.6 / 67.5
     - 241.0 / 68.6
   * - CPU s: legs, offsets, trims, decay
     - 8, 114, 52, 2 (176)
     - 4, 123, 64, 3 (194)
     - 7, 106, 58, 4 (175)

.. list-table:: Blocks bench figures against main's (schematic, and the model where marked)
   :header-rows: 1

   * - figure
     - tt, main / zq block
     - ss, main / zq block
     - ff, main / zq block
   * - ZQ sequence on the leg tables, PU / PD by level 0..3
     - 0 14 27 40 / 41 29 14 0, both
     - 0 17 33 49 / 48 33 16 0, both
     - 0 11 22 33 / 34 22 11 0, both
   * - codes found by the logic on the model, PD by level 0..3 (PU as above)
     - 41 28 13 0 / 41 29 14 0
     - 48 33 16 0 / 49 34 15 0
     - 34 22 10 0 / 34 21 11 0
   * - rlm (at least 0.95)
     - 0.981 / 0.995
     - 0.999 / 0.978
     - 0.969 / 0.990
   * - rout, level 0 / 1 / 2 / 3 (45 to 55 Ohm)
     - 48.7 / 49.1 / 52.0 / 51.1, 48.7 / 47.9 / 50.8 / 51.1
     - 49.9 / 50.8 / 52.9 / 51.9, 48.8 / 49.7 / 54.1 / 51.9
     - 49.3 / 51.8 / 53.5 / 51.0, 49.3 / 53.4 / 51.9 / 51.0
   * - model_eye_height_mv (model)
     - 53.7 / 53.9
     - 50.8 / 52.8
     - 53.4 / 54.2
   * - margin_1e12_ui (model, 1.5 mV and 1 ps rms)
     - 0.131 / 0.155
     - 0.109 / 0.091
     - 0.164 / 0.194
   * - blocks bench CPU s
     - not printed / 825
     - not printed / 835
     - not printed / 766

Level 2 at ss (54.1 Ohm) is now the closest to a limit, with PD2 one code weaker than before. The blocks bench
costs about 180 CPU s more for the zq block, less the driver copy's sweep and the pad capacitance run (7 to 10
CPU s for the latter), so it took 770 to 840 CPU s on a shared machine against the plan's 200.
