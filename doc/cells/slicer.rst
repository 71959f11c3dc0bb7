slicer: one PAM-4 decision
==========================

The slicer compares the received pad voltage with one reference at each rising edge of its clock and holds
the answer for a cycle. It is a StrongARM comparator with a PMOS input pair, because the received signal
and the references sit in the bottom 0.4 V of the supply, followed by a set-reset latch that turns the
comparator's return-to-zero outputs into an NRZ q. A trim DAC moves the threshold by up to about 54 mV
either way in 1.8 to 2.5 mV steps, and a calibration switch lets the logic find the trim with the pad out
of the loop. Six slicers sit on the pad: three thresholds (about vdd/12, vdd/4 and 5 vdd/12) on each of
the two half-rate clocks.

All figures below come from the schematic (transistor netlist, pre-layout) simulated in ngspice 45 with
the kit's BSIM-CMG models. The runs are ``python3 -m breakoutdq.deck benches/blocks/<bench>.sp --corner
<corner> [--wire 2]`` from the repository root, with the bench named at each table.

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
A falling q takes one stage after out_p, a rising q two after out_n.

Each comparator output sees only gates whose sources sit on a rail, so its load does not depend on what q
holds. That matters: an earlier latch made the comparator repeat its last decision (failure note "Slicer
latch that remembered its last decision"). The integration nodes have their own resets for the same reason
(failure note "Slicer integration nodes left floating in reset").

Calibration and trim
--------------------

The trim is sign-magnitude: t5 is the sign and t4..t0 the magnitude, t0 the LSB. A positive trim (t5 = 0)
lowers the threshold, so q = 1 for a lower in; a negative trim (t5 = 1) raises it. Code +m and -m move the
threshold by about the same amount in opposite directions, and +0 and -0 give the same threshold, so the
64 codes give 63 distinct thresholds. This is the convention that ``trim_bits`` in the lane model uses.

With cal = 1 the switch from in to Nin_p's gate opens and a second switch ties that gate to ref, so both
input devices see ref and the decision is the sign of the offset plus the trim. The logic steps the trim
until ones and zeros split evenly. The ref side has an always-on switch of the same size, so both gates see
the same switch resistance and kickback path in both modes. cal_b comes from a CMOS inverter: a resistive
pull-up on that gate let the in switch carry the last input swing into the next decision (failure note
"Slicer calibration switch with a soft gate").

The trim acts through two 3-fin lvt NMOS sinks, one on each integration node, in triode while the node
rises. Their conductance follows their gate voltage, which a static resistor ladder sets:

- ``dac`` is vdd x (0.5 + 0.32 m/31) behind about 100 kOhm, where m is the magnitude. The trim pins drive
  binary resistors (9.6 MOhm for t0 down to 600 kOhm for t4) into it, so each pin sources or sinks at most
  1 uA.
- ``zero`` is vdd/2 behind the same resistance, a copy of dac at m = 0.
- Four 1-fin PMOS selectors put dac on the sink of the side that the sign names and zero on the other.
  A positive trim raises the sink gate on int_p, which slows int_p and lets out_n win for a lower in.

At m = 0 both sink gates sit at the same voltage behind the same resistance whatever the sign, so +0 and
-0 are one threshold. The sinks' effect is a conductance on the integration node, so it hardly depends on
the input level, and their conductance falls at ss as the input pair's gain does, so the step holds within
about 1.4 times over the corners and references. Earlier trims failed on exactly these points (failure
notes "Slicer trim from switched resistors on a shared bus", "Slicer trim by current from the trim pins",
"Slicer trim with a second input pair" and "Slicer trim sinks sourced from the clock"). 2 fF on each sink
gate holds it against the kick of its integration node. A code change settles in about 1.2 ns (5 times
the 100 kOhm and 2.3 fF of the sink gate), that is 7 clock cycles, before the logic should count decisions.

The ladder draws 3.5 uA from vdd (2.5 uW at tt), and t5 = 1 adds 0.7 uA through the 1 MOhm load of the
sign inverter.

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
     - 6 GHz sampling clock, rising edge samples; reset while low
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
prints the reason for each; ``--check`` compares them with the cell. The cell has 33 transistors.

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
     - largest even pair inside the 1.5 fF pin budget at ff, after 0.3 fF of switch channel and the wire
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
   * - Ncal_in, Ncal_ref, Ncal_dummy
     - slvt, 4
     - 2.9 kOhm at ss with the top reference, 2.7 ps into the gate node
   * - Ncalinv_n, Ncalinv_p
     - lvt, 1 / 1
     - static, stiff cal_b
   * - Nset_n, Nset_p
     - slvt, 5 / 1
     - set_b falls in 3.4 ps at ss; the 5:1 ratio trips low on the rising out_n
   * - Nq_up, Nq_down
     - slvt, 10 / 8
     - unit rise of 3.9 ps and fall of 4 ps at ss into the 1.6 fF on q (1 fF load, wire, drains)
   * - Nqb_n, Nqb_p, Nkeep_n, Nkeep_p
     - lvt 1 / 1, rvt 1 / 1
     - qb follows q; the rvt keeper is overdriven by either driver
   * - Nsink_p, Nsink_n
     - lvt, 3
     - 62 to 158 uS a fin at 50 mV over the 0.32 vdd gate swing, about 55 mV of trim
   * - Nsel_pd, Nsel_nz, Nsel_pz, Nsel_nd, Nsign
     - lvt, 1
     - static selectors and the sign inverter

Benches
-------

``benches/blocks/slicer_offset.sp`` holds the input and the reference at the same level (vdd/12, vdd/4,
5 vdd/12) and bisects the input's offset until the first decision after a long reset flips. That offset is
the threshold. It does this for every one of the 64 codes at each reference, reports the code-0 offset,
the largest step between neighbouring codes in the order -31 .. -0, +0 .. +31, the smaller of the two
ranges from code 0, the mean step and the number of steps against the order. It then sets cal = 1 with in
at 0 V and steps the codes upwards: q must turn to 1 at the code where the transfer crosses zero, and the
bench reports the difference in codes. Last, at the middle reference, it bisects the threshold after a
1 and after a 0 (50 mV the cycle before) and reports their difference as the decision memory.

``benches/blocks/slicer_timing.sp`` runs at trim 0:

- It finds the first-decision threshold at each reference, toggles the input 10 mV above and below it every
  cycle for eight cycles and takes the worst time from clk's 50 % crossing at the pin to q within 10 % of a
  rail, and the power of the slicer's own supply over those cycles. The same with 2 mV checks that every
  decision is right and q settles inside the cycle.
- With the input steady 10 mV above the threshold it takes the peak-to-peak kickback on in and on ref.
- For the sampling window it takes the pad capacitance out and adds a step of about 1/70 of a kit
  inverter's swing through 1750 Ohm against the 25 Ohm pad resistor (3.8 ps 10-90 % at the pin at tt).
  The input sits a fraction f of the step below the threshold (with a low decision the cycle before) and
  the step time is bisected until the second decision flips. f = 0.5 gives the sampling instant, measured
  from clk's 50 % crossing at the pin; f = 0.9 and 0.1 give the times when 10 % and 90 % of the window's
  weight lie behind the step, and their difference is the window. The step's own edge is inside these
  figures.
- The input load is the current drawn while the input ramps 100 mV in 2 ns up and then down, with the clock
  running; the clock load is the charge into the clk pin over one rising edge, divided by vdd.

Results
-------

RESULTS

What was run and what was not
-----------------------------

Each column is one run of each bench at that corner, wire = 1 or 2 as marked, with trim 0 for the timing
figures. No device mismatch was applied (Nin_p and Nin_n are single instances so that the mismatch bench
can set their delvtrand), no noise, and no layout parasitics beyond the 0.15 fF a net of wire. The offsets
are first decisions after a long reset; the decision memory row gives how far a previous decision moves
them. The thresholds in the calibration row are found with the pad at 25 Ohm and the reference behind
2 kOhm, so the ref node keeps part of its kickback from cycle to cycle while in does not; that is why the
calibration code can sit a code or two from the normal-mode crossing at the top reference, where the
logic's search lands the trim that much off.

Notes for the lane
------------------

- The clock pin takes CLKLOAD fF a rising edge and the in pin about INLOAD fF averaged over a cycle.
- The trim pins draw at most 1 uA each, and a trim or sign change needs 7 cycles before the decisions
  reflect it. cal can change while clk runs; cal_b follows within a few picoseconds.
- q is valid CLKQ ps after clk at worst (ss, top reference, wire 2) for 10 mV at the input.
- The sampling window does not meet 8 ps at the top reference, and at ss at the middle reference either
  (failure note "Slicer sampling window at the top reference"). The lane's eye figures come from the
  transistor slicer and so include it.
