slicer: one PAM-4 decision
==========================

The slicer compares the received pad voltage with one reference at each rising edge of its clock and holds
the answer for a cycle. It is a StrongARM comparator with a PMOS input pair, because the received signal
and the references sit in the bottom 0.4 V of the supply, followed by a set-reset latch that turns the
comparator's return-to-zero outputs into an NRZ q. A trim DAC moves the threshold by about 50 mV either way,
and a calibration switch lets the logic find the trim with the pad out of the loop. Six slicers sit on the
pad: three thresholds (about vdd/12, vdd/4 and 5 vdd/12) on each of the two half-rate clocks.

Operation
---------

While clk is low the comparator resets. clk_b, from a local inverter, is high, so the tail PMOS is off and
NMOS switches hold the two integration nodes (int_p, int_n) and the two outputs (out_p, out_n) at vss.
When clk rises, clk_b falls, the tail turns on and the input pair charges the integration nodes. The side
whose gate is lower (more current) reaches the threshold of its cross-coupled PMOS first and charges its
output sooner, and the cross-coupled NMOS pair then regenerates, so one output goes to vdd and the other
back to vss. In the next low phase both outputs return to vss.

Nin_p has its gate on the in side and Nin_n on the ref side. When in is above ref, Nin_p carries less
current, out_n wins and q goes to 1. The latch sees out_n through a 5:1 inverter (set_b) that drives a
10-fin PMOS on q, and out_p directly on an 8-fin NMOS on q. Both outputs are low during reset, so neither
driver is on and a weak 1-fin rvt keeper holds q. q therefore changes only after a rising clk edge, once
the comparator has decided, and keeps its value through the following reset until the next decision.

Each comparator output sees only gates whose sources sit on a rail, so its load does not depend on what q
holds. An earlier latch made the comparator repeat its last decision for that reason (failure note "Slicer
latch that remembered its last decision"). The integration nodes have their own resets for the same reason
(failure note "Slicer integration nodes left floating in reset").

The input pair takes two instance parameters, ``vth_shift_p`` and ``vth_shift_n``, which set BSIM-CMG's
``delvtrand`` on Nin_p and Nin_n. They default to 0 and only the mismatch bench sets them
(``doc/mismatch.rst``). The zq cell passes its own pair, ``cmp_vth_shift_p`` and ``cmp_vth_shift_n``, on to its
comparator.

Calibration switch
------------------

Both input gates reach their signals through transmission gates of 4 nmos and 1 pmos fins. In normal
operation (cal = 0) ``Ncal_in`` connects in to Nin_p's gate (``gate_p``). With cal = 1 it opens and
``Ncal_ref`` ties ``gate_p`` to ref, so both input devices see ref and the decision is the sign of the
offset plus the trim. The ref side has an always-on gate of the same size (``Ncal_dummy``), so both gates
see the same switch resistance and kickback path in both modes. cal_b and cal_t come from two 1/1 CMOS
inverters inside the cell, so both switch gates are stiff whatever drives the pin. A soft gate on the in
switch lets it carry the last input swing into the next decision (failure note "Slicer calibration switch
with a soft gate").

The switch sits in series with the input, so its resistance and the gate node form a low-pass in front of
the sampler. That low-pass makes the input count earlier, so it moves the decision earlier rather than later,
by an amount that changes with the reference. The three thresholds then sample at different instants, while
one strobe setting serves all three. An nmos switch is weakest at the top reference, where its gate overdrive
is vdd minus about 0.29 V. A pmos fin is strongest there, but even there it gives only a third of an nmos
fin's conductance (31 against 88 uS a fin at ss) for about the same channel charge, and every fin of channel
loads the pin because the channel moves with in. ``sizing/slicer.py`` therefore searches every gate from 1/1
to 8/8 fins for the smallest worst-case time constant into the gate node, over the three corners and the
three references, among the gates whose channel leaves the 14-fin pair inside the 1.5 fF pin budget at ff.
That is 4/1, at 2.55 ps from the tables, against 3.26 ps for 3/1 and 3.60 ps for the first 3-fin nmos switch.
A 4/2 or 5/1 gate would take the pair down to 12 fins.

The table below is from ``benches/blocks/slicer_switch.sp`` (the sampling-instant part of the timing bench at
the two outer references, with the input load there) at ss, on copies of the cell that differ only in the
switch fins, run folders ``build/quick/ss_tg<n>p<p>``. The 4/1 and 3-fin nmos delays are from the full timing
bench. These runs had cal and the trims on ideal 0 V sources.

.. list-table:: Calibration switch size at ss, clock-to-sample delay in ps and input load in fF
   :header-rows: 1

   * - gate (nmos / pmos fins)
     - delay, vdd/12
     - delay, 5 vdd/12
     - spread
     - input load, vdd/12
     - input load, 5 vdd/12
   * - 1 / 1
     - 4.45
     - 7.54
     - 3.09
     - 0.71
     - 0.70
   * - 2 / 1
     - 5.98
     - 8.09
     - 2.11
     - 0.88
     - 0.86
   * - 4 / 1 (the cell)
     - 6.76
     - 8.44
     - 1.68
     - 1.21
     - 1.18
   * - 16 / 4
     - 7.46
     - 8.99
     - 1.53
     - 3.57
     - 3.50
   * - 3 / 0 (first switch)
     - 6.75
     - 8.30
     - 1.55
     - 0.89 at vdd/4
     -

A smaller gate lowers both the delay and the pin load, but widens the spread between the references. Of the
transmission gates tried inside the pin budget 4/1 has the least spread, and it is kept for that. Its pin load is 0.3 fF above
the first nmos switch's, whose spread was about the same. The choice among 1/1 to 4/1 trades 1.4 ps of spread
against 0.5 fF of pin load and was not settled by a lane run. Each run of this bench took 160 to 175 CPU
seconds.

Trim
----

The trim is sign-magnitude: t5 is the sign and t4..t0 the magnitude, t0 the LSB. A positive trim (t5 = 0)
lowers the threshold, so q = 1 for a lower in, and a negative trim raises it. Code +m and -m move the
threshold by about the same amount in opposite directions, and +0 and -0 give the same threshold, so the
64 codes give 63 distinct thresholds. This is the convention that ``trim_bits`` in the lane model uses.

The trim acts through two 3-fin lvt NMOS sinks, one on each integration node, in triode while the node
rises. Their conductance follows their gate voltage, which a static resistor ladder sets:

- ``dac`` is vdd x (0.5 + 0.32 m/31) behind about 100 kOhm, where m is the magnitude. The trim pins drive
  binary resistors (9.6 MOhm for t0 down to 600 kOhm for t4) into it, so each pin sources or sinks at most
  1 uA.
- ``zero`` is vdd/2 behind the same resistance, a copy of dac at m = 0.
- Four 1-fin PMOS selectors put dac on the sink of the side that the sign names and zero on the other.
  A positive trim raises the sink gate on int_p, which slows int_p and lets out_n win for a lower in.

At m = 0 both sink gates sit at the same voltage behind the same resistance whatever the sign, so +0 and
-0 are one threshold. The sinks act as a conductance on the integration node, so their effect hardly
depends on the input level, and it falls at ss as the input pair's gain does. Earlier trims failed on
exactly these points (failure notes "Slicer trim from switched resistors on a shared bus", "Slicer trim by
current from the trim pins", "Slicer trim with a second input pair" and "Slicer trim sinks sourced from the
clock"). 2 fF on each sink gate holds it against the kick of its integration node. A code change settles in
about 1.2 ns (5 times the 100 kOhm and 2.3 fF of the sink gate), which is 7 clock cycles, before the logic
should count decisions. The ladder draws 3.5 uA from vdd, and t5 = 1 adds 0.7 uA through the 1 MOhm load
of the sign inverter.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - in
     - input
     - received pad voltage, 0 to 0.40 V
   * - ref
     - input
     - threshold from the reference ladder, 0 to 0.40 V
   * - clk
     - input
     - 6 GHz sampling clock, rising edge samples, reset while low
   * - cal
     - input
     - 1 ties Nin_p's gate to ref and disconnects in (static, may change while clk runs)
   * - t0 .. t4
     - input
     - trim magnitude, t0 the LSB (static, from registers)
   * - t5
     - input
     - trim sign, 1 for a negative trim (raises the threshold)
   * - q
     - output
     - decision, 1 when in > ref plus offset and trim, NRZ
   * - vdd, vss
     - supply
     - 0.7 V +-5 %

Sizes
-----

``sizing/slicer.py`` derives every fin count and the ladder from the gm/ID, triode and delay tables and
prints the reason for each, and ``--check`` compares them with the cell. The cell has 38 transistors.

.. list-table::
   :header-rows: 1

   * - devices
     - flavour, fins
     - reason
   * - Nclk_n, Nclk_p
     - slvt, 10 / 4
     - clk_b falls in 4 ps at ss into the tail and reset gates (2 fF), rises in 8 ps
   * - Ntail
     - slvt, 32
     - 55 mV across it at ss while the pair carries 174 uA at the top reference
   * - Nin_p, Nin_n
     - slvt, 14
     - inside the 1.5 fF pin budget at ff with 0.35 fF of switch channel and the wire
   * - Nup_p, Nup_n (cross PMOS)
     - slvt, 8
     - one side's current with 0.1 V across at ss
   * - Ndown_p, Ndown_n (cross NMOS)
     - slvt, 3
     - 6.5 ps regeneration time constant on the 1.2 fF output node at ss
   * - Nreset_op, Nreset_on
     - lvt, 3
     - outputs settle to 10 uV in the low phase at ss, with the integration node behind them
   * - Nreset_ip, Nreset_in
     - lvt, 2
     - the same for the integration nodes and the charge the tail drains through the pair
   * - Ncal_in_n / _p, Ncal_ref_n / _p, Ncal_dummy_n / _p
     - slvt, 4 / 1
     - fastest transmission gate inside the pin budget (see Calibration switch)
   * - Ncalinv_n / _p, Ncalbuf_n / _p
     - lvt, 1 / 1
     - static, stiff cal_b and cal_t
   * - Nset_n, Nset_p
     - slvt, 5 / 1
     - set_b falls in 3.4 ps at ss, and the 5:1 ratio trips low on the rising out_n
   * - Nq_up, Nq_down
     - slvt, 10 / 8
     - unit rise of 3.9 ps and fall of 4 ps at ss into the 1.6 fF on q (1 fF load, wire, drains)
   * - Nqb_n, Nqb_p, Nkeep_n, Nkeep_p
     - lvt 1 / 1, rvt 1 / 1
     - qb follows q, and the rvt keeper is overdriven by either driver
   * - Nsink_p, Nsink_n
     - lvt, 3
     - 62 to 158 uS a fin at 50 mV over the 0.32 vdd gate swing, about 55 mV of trim
   * - Nsel_pd, Nsel_nz, Nsel_pz, Nsel_nd, Nsign
     - lvt, 1
     - static selectors and the sign inverter

Benches
-------

Both benches run one slicer from the schematic (transistor netlist, pre-layout) in ngspice 45 with the
kit's BSIM-CMG models, by ``python3 -m breakoutdq.deck benches/blocks/<bench>.sp --corner <corner>`` from the
repository root. The clock comes from a kit INVx4 driven through 50 Ohm with 15 ps edges, the pad through
25 Ohm with 200 fF, the reference from a 2 kOhm tap with 200 fF, and q drives 1 fF and its wire. cal and the
trim bits come from kit cells (a TIELO cell in the timing bench, INVx1 inverters in the offset bench).

``benches/blocks/slicer_offset.sp`` holds the input and the reference at the same level (vdd/12, vdd/4,
5 vdd/12) and bisects the input's offset until the first decision after a long reset flips. That offset is
the threshold. It does this for every one of the 64 codes at each reference, and reports the code-0 offset,
the largest step between neighbouring codes in the order -31 .. -0, +0 .. +31, the smaller of the two
ranges from code 0, the mean step and the number of steps against the order. It then sets cal = 1 with in
at 0 V and steps the codes upwards. q must turn to 1 at the code where the transfer crosses zero, and the
bench reports the difference in codes. Last, at the middle reference, it bisects the threshold after a
1 and after a 0 (50 mV the cycle before) and reports their difference as the decision memory.

``benches/blocks/slicer_timing.sp`` runs at trim 0:

- It finds the first-decision threshold at each reference, toggles the input 10 mV above and below it every
  cycle for eight cycles and takes the worst time from clk's 50 % crossing at the pin to q within 10 % of a
  rail, and the power of the slicer's own supply over those cycles. The same with 2 mV checks that every
  decision is right and q settles inside the cycle.
- With the input steady 10 mV above the threshold it takes the peak-to-peak kickback on in and on ref.
- For the sampling window it takes the pad capacitance out and adds a step of about 1/70 of a kit
  inverter's swing through 1750 Ohm against the 25 Ohm pad resistor. The input sits a fraction f of the
  step below the threshold (with a low decision the cycle before) and the step time is bisected until the
  second decision flips. f = 0.5 gives the clock-to-sample delay, from clk's 50 % crossing at the pin to
  the step's; f = 0.9 and 0.1 give the times when 10 % and 90 % of the window's weight lie behind the step,
  and their difference is the aperture. The step's own edge (5.4 ps 10-90 % at ss) is inside these figures.
- The input load is the current drawn while the input ramps 100 mV in 2 ns up and then down at the middle
  reference, with the clock running. The clock load is the charge into the clk pin over one rising edge,
  divided by vdd.

Results
-------

Every figure below is from the schematic at wire = 1, trim 0 for the timing figures, with no device mismatch
and no noise. "nmos 3" is the cell with the first calibration switch (3-fin nmos switches, commit c40f10d),
"gate 4/1" the cell as it stands. The run folders are ``build/slicer_timing/<corner>_nmos3`` or ``_tg4p1`` and
``build/slicer_offset/ss_tg4p1``, each holding the deck that ran: the bench with its ``.include``
pointed at that cell. The nmos 3 run at ss used the bench as it was then, with cal and the trims on ideal
0 V sources in place of the tie cell.

.. list-table:: Timing bench, times in ps
   :header-rows: 1

   * - figure
     - tt, nmos 3
     - tt, gate 4/1
     - ss, nmos 3
     - ss, gate 4/1
     - ff, nmos 3
     - ff, gate 4/1
   * - clock-to-sample delay, vdd/12
     - 5.04
     - 5.10
     - 6.75
     - 6.76
     - 3.91
     - 3.98
   * - clock-to-sample delay, vdd/4
     - 5.61
     - 5.68
     - 7.07
     - 7.21
     - 4.45
     - 4.52
   * - clock-to-sample delay, 5 vdd/12
     - 6.91
     - 7.05
     - 8.30
     - 8.44
     - 5.62
     - 5.76
   * - aperture, vdd/12
     - 7.28
     - 7.08
     - 10.95
     - 11.56
     - 6.27
     - 5.86
   * - aperture, vdd/4
     - 7.90
     - 7.56
     - 11.64
     - 11.23
     - 6.41
     - 6.07
   * - aperture, 5 vdd/12
     - 10.91
     - 10.16
     - 15.07
     - 14.38
     - 8.53
     - 7.91
   * - clk to q, 10 mV, worst reference
     - 30.0
     - 29.3
     - 39.6
     - 39.5
     - 23.8
     - 23.2
   * - clk to q, 2 mV, worst reference
     - 43.9
     - 44.0
     - 60.2
     - 60.0
     - 37.5
     - 37.6
   * - wrong decisions at 10 mV and 2 mV (of 48)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - input load at vdd/4 (fF)
     - 0.93
     - 1.24
     - 0.89
     - 1.20
     - 0.98
     - 1.31
   * - clock load (fF)
     - 0.85
     - 0.85
     - 0.74
     - 0.74
     - 1.03
     - 1.03
   * - kickback on in, worst reference (mV)
     - 1.25
     - 1.28
     - 0.86
     - 0.88
     - 1.77
     - 1.81
   * - kickback on ref, worst reference (mV)
     - 2.83
     - 2.83
     - 2.39
     - 2.39
     - 3.53
     - 3.52
   * - power at vdd/4 (uW)
     - 56
     - 56
     - 47
     - 48
     - 75
     - 75
   * - bench CPU (s)
     - 539
     - 672
     - 663
     - 629
     - 561
     - 653

The transmission gate did not shorten the clock-to-sample delay. At every corner and reference it is 0.0 to
0.14 ps longer than with the 3-fin nmos switch. The aperture narrows by 0.2 to 0.75 ps, except at ss on the
bottom reference where it widens by 0.6 ps, and the input load rises by 0.3 fF, to 1.2 to 1.3 fF, still inside
the 1.5 fF pin budget. The switch does not hold 3 ps of the delay,
as was estimated from its time constant (see Calibration switch). The aperture misses the 8 ps of
the timing budget at the top reference at tt and at every reference at ss, and meets it at ff, where the
nmos switch gave 8.53 ps (failure note "Slicer aperture over 8 ps").

.. list-table:: Offset bench at ss, gate 4/1, thresholds in mV
   :header-rows: 1

   * - figure
     - vdd/12
     - vdd/4
     - 5 vdd/12
   * - offset at code 0
     - 1.48
     - 1.01
     - 0.48
   * - largest step between neighbouring codes
     - 2.74
     - 2.07
     - 2.06
   * - mean step
     - 2.17
     - 1.89
     - 1.85
   * - smaller side of the range from code 0
     - 63.6
     - 56.9
     - 56.7
   * - steps against the order
     - 0
     - 0
     - 0
   * - calibration code against the transfer (codes)
     - 0
     - 0
     - 0

The decision memory at vdd/4 is -0.45 mV. The run took 1009 CPU seconds. It was run by hand with ngspice on
the deck in its run folder, because the deck runner's 30-minute limit stopped the first attempt at 1051 CPU
seconds on a loaded machine. The trim still covers at least 56 mV each way at ss, 5 sigma of the 11.3 mV
pre-trim offset that two 8 mV devices give, and its largest step of 2.74 mV leaves a residual of 1.4 mV
against the 8 mV row. The offset bench was not run at tt
or ff, and not on the nmos 3 cell.

Notes for the lane
------------------

- The clock pin takes 0.74 fF (ss) to 1.03 fF (ff) a rising edge, and the in pin 1.2 to 1.3 fF averaged over a
  cycle at vdd/4.
- The trim pins draw at most 1 uA each, and a trim or sign change needs 7 cycles before the decisions
  reflect it. cal can change while clk runs.
- q is valid 39.5 ps after clk at worst (ss) for 10 mV at the input, and 60 ps for 2 mV.
- The decision lands 8.4 ps after the clock crossing at ss on the top reference (7.0 ps at tt, 5.8 ps at ff),
  which the strobe training sees in the decisions.
