Mismatch bench
==============

The specification's mismatch is a threshold shift of sigma 8 mV on each slicer input device. ASAP7 ships no
mismatch models, so ``benches/mismatch.py`` draws the shifts itself and hands them to the input pair through
two instance parameters of the slicer, ``vth_shift_p`` and ``vth_shift_n``, which set BSIM-CMG's
``delvtrand`` on Nin_p and Nin_n. Both default to 0, so every other deck is unchanged. The zq cell passes
``cmp_vth_shift_p`` and ``cmp_vth_shift_n`` on to its comparator in the same way.

Before the bench was built we checked on a small deck that the OSDI model takes the parameter: a 14-fin
pmos_slvt with its gate at 0.35 V and 0.7 V across it (tt) drew 136.5 uA, 148.8 uA with ``delvtrand=0.01``
and 124.7 uA with ``-0.01``. A 4-fin nmos_slvt moved from 49.8 to 53.9 uA.

Method
------

The bench runs in four steps at each corner:

1. One transient on transistors gives every slicer's offset before trim, for 16 seeds, and the trim DAC's
   transfer on seed-free slicers. Together they make an in-use model of each slicer.
2. Short transients on transistors take each slicer's decisions through the cal switch, as offset_cal and
   zq_cal see them on the chip, at the few codes around the code where they turn to ones.
3. The logic's own searches, ``offset_cal`` and ``zq_cal`` in Icarus, find the trims on those decisions.
4. A last transient on transistors measures the offsets left in use with the trims that the logic found.

During offset_cal and zq_cal the cal line is high and the switch ties the input gate to the slicer's own
reference. The threshold then differs from the one in use by a systematic amount that depends on the
position, and the decision is a fixed function of the trim code, since the code is the only thing left that
moves it. Both searches end on the lowest signed code that decides 1, the toggle. The decisions turn to ones
once as the code rises, since the trim acts on the integration nodes whichever gate the switch selects and
its transfer in use is monotonic (``benches/trim_transfer.py``). A 0 at one code below the toggle and a 1 at
it then fix every decision the searches can ask for, and the bench fails on decisions through the switch that
are not monotonic. The bench therefore brackets the toggle of every seed and position
on transistors and builds the logic's table from it (16 seeds, nine positions, 64 codes, 1 from the toggle
up). The searches are run once on that table. ``tests/rtl/mismatch_tb.sv`` holds one offset_cal and one
zq_cal for each seed and reads the table, with ``trim_polarity`` 0 as the lane's training writes it. zq_cal is
stopped once its three tap trims are set.

The bracketing runs in rounds, one deck a round. Each open slicer takes one code a round. The first is the
in-use model's toggle (the lowest code at which the offset before trim plus the transfer's shift sits below
the reference, with the transfer interpolated between the measured codes and carried on along its last
segment past the ends). After a 1 it steps down one code a round, after a 0 up, and between a known 0 and 1
it bisects. A slicer is done when a 0 and a 1 sit one code apart. A round's deck has as many groups as the
position with the most open slicers needs, and the other positions fill their free slots with each open
slicer's next codes. Every slot holds the transistors of its own seed, so one group may hold several seeds.
Each slot decides once, on its first evaluation after the operating point, with the cal line held high by
its kit INVx1 and the input at the reference through its usual network, and q is read in the low phase after
it.

We chose the bracketing because each slot costs one decision. Tracking the threshold through the switch
within a transient would have to step the code itself, and by the cell's values the trim DAC settles with a
time constant of about 1.5 clock periods (its 100 kOhm ladder and the 2 fF on each sink gate), so a tracked
search would cost several times as many group-periods as the two or three slots a slicer takes here. The
transfer through the switch is not measured, since the searches need nothing from it beyond where the
decisions turn.

What is simulated
-----------------

Each seed is one pin: six slicers, three thresholds at (2k+1)·vdd/12 on CK and three on CKB, with references
through 2 kOhm and 200 fF as from the ladder, inputs through 25 Ohm and 200 fF, and 1 fF on each q. The
comparator is the slicer cell behind the zq cell's sources rather than the zq cell itself, because two replicas
of 16 legs each would double every deck: its input comes from the pad (pad_esd) through R_ZQ and the pad's
4+4-fin select gate, and its reference from the tap of the 1 kOhm string (Thevenin resistance and 200 fF) through
the zq cell's 8-fin select transistors, two in series for vdd/6 and vdd/3 and one for vdd/2. It has its own clock
from a kit INVx4, as in the zq block's bench. One comparator is drawn once a seed and simulated at each of its
three taps.

The slicer clocks come from a pulse through 50 Ohm and a kit INVx4 into clk_buf. The CK slicers take ck_s of one
clk_buf, and the CKB slicers take ckb_s of a second clk_buf whose kit INVx4 is driven from the opposite phase, so
all six decide on the same edge. The comparators' own INVx4 take the first pulse through their own 50 Ohm and
decide about 15 ps before the slicers. Every static select or cal line comes from its own kit INVx1.

Two things differ from the design to keep the bench cheap (``doc/failures/mismatch-bench-cost.rst``):

* In the pin, one clk_buf drives three slicers on ck_s and three on ckb_s. Here each clk_buf drives one side and
  the other output is left with its wire load only. An output's load acts on its own stages, so the loaded side
  drives the same load as in the lane.
* In the pin each trim bit has its own register. Here the six bits of a slicer come from two kit INVx1, one
  holding 0 and one holding 1, each bit wired to the one of its value. A static bit only feeds the DAC's
  0.6 to 9.6 MOhm resistors and the sign selectors' gates, so it sits within a few millivolts of its rail
  either way.

The lane's dividers on CK and CKB are left out as well.

The offsets are found inside one transient. While a slicer's clock is low, a behavioural source moves its input
against the decision it has just made, by a step that shrinks to 0.55 of itself each cycle. A radix above one
half lets a later step undo a decision taken on an input that had not quite settled. The offset is the input less
the reference at the end. In the decks before and after trim the cal line is held low, so the slicers decide
on their inputs as in use.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Setting
   * - Seeds
     - 1 to 16, ``numpy.random.default_rng(seed).normal(0, 8 mV, (7, 2))``: rows 0 to 5 are the slicers
       (index 3·interleave + threshold, as in the lane model), row 6 the comparator, columns Nin_p and Nin_n
   * - Offset before trim
     - trim code 0, seven decisions, 46 mV of range, last step 0.57 mV
   * - Transfer
     - three seed-free groups in the same deck: every position at code 0 (the systematic offsets), then the
       CK slicers at +12 and +24, the CKB slicers at -12 and -24 and the comparator at +24 and -24; seven
       decisions over 72 mV of range, last step 0.90 mV
   * - Toggle through the cal switch
     - one code a slicer a round from the in-use model's toggle, at most 6 rounds, one decision a slot,
       q read 0.75 of a period after the first evaluation
   * - Trim search
     - ``offset_cal`` and ``zq_cal`` in Icarus on the bracketed toggles, ``trim_polarity`` 0
   * - Offset after trim
     - the logic's codes on the code bits, each input starting at the model's offset for that code, three
       decisions, 4.3 mV of range either way, last step 0.58 mV

The CK and CKB slicers at one threshold are the same cell on the same reference, so each takes the other's two
points with the sign turned and sees five codes (-24, -12, 0, +12, +24), each point against its own code 0. The
comparator sees three (-24, 0, +24). The slicer at vdd/12 moves most. At tt its threshold fell by 2.29 mV a
code over the first 12 positive codes and by 2.45 mV a code over the next 12, and at ff by 2.44 and 2.63 mV, so a
line through codes 0 and 24 alone would be about 1 mV off at code 12.

Starting the inputs after trim from the model's prediction keeps that deck short, and the tracked distance is the
model's error. A slicer whose offset sits outside the range decides the same way every cycle and fails the
check below.

Checks
------

The bench exits non-zero, with a line on stderr for each cause, when:

* a simulation or the logic fails, or a measure is missing from a log;
* any slicer, in the deck before or after trim, was not seen deciding both ways. Each q's highest and lowest
  level are read from the first tracked decision to the end, and q must pass 0.75·vdd and 0.25·vdd. A slicer
  that never decides leaves its input where it started and would read as no offset (with the three CKB
  slicers dead the pooled sigma would still be about 9.2 mV, inside its row). A slicer pinned at the edge of
  its range fails in the same way;
* any slot of a deck through the cal switch was not seen deciding. A slot decides once, so its q could keep
  the level of the operating point. The latch output that sets q (out_n for a 1, out_p for a 0) must pass
  0.75·vdd before q is read, and q must then be past 0.75·vdd or under 0.25·vdd on the same side;
* the decisions through the cal switch of one slicer are not monotonic in the code, or a toggle is still
  open after six rounds;
* an offset_cal or zq_cal search ends in an error, or the searches run out of time, or read a decision that
  the table lacks;
* the draws do not act: a measured sigma under half of the sample sigma of the drawn Nin_p - Nin_n over the
  same entries, or no offset more than 1 mV from its seed-free value.

It still prints its figures after a failed check, so that a failed run can be read.

``tests/test_mismatch.py`` checks each step on synthetic figures: the model's transfer and its toggle, the CK
and CKB points, the bracketing from toggles below, at and above the prediction, its conflicts and the range's
ends, the slots of a round, the reading of a deck through the switch with a dead and a garbled slot, the
searches on a table of toggles in Icarus and their errors, the deck texts, and the whole bench on decks with
known answers, with a threshold through the switch 1 mV above, 1 mV below and 3 mV above the one in use, a
dead position before and after trim and through the switch, a toggle left open, and a search that ends in an
error.

Figures
-------

``offset_residual_mv`` is the largest offset after trim over the six slicers, the three taps and all seeds.
``offset_pretrim_sigma_mv`` is the sample sigma of the offsets before trim after each position's seed-free
offset is taken off, and ``offset_pretrim_mv`` the largest offset before trim. All three are offsets in use.
``mismatch_bench_cpu_s`` is the CPU time of every child process, the ngspice runs and Icarus.

Results
-------

The figures below come from hand runs of ``benches/mismatch.py --corner tt``, then ``ss`` and ``ff``, on commit
41cf2a7, one ngspice thread a run, on the transistor schematic (pre-layout, estimated wire loads), with the
machine shared by other benches at a load of 4 to 12 on 8 cores. The doubled-wire runs were not repeated.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 20 20

   * - Figure (limit)
     - tt
     - ss
     - ff
     - in-use model, commit 94a2a9a, tt / ss / ff
     - sign-off run of a669455, tt / ss / ff
   * - ``offset_residual_mv`` (at most 8)
     - 5.24
     - 3.60
     - 5.73
     - 3.17 / 3.60 / 3.06
     - 4.83 / 4.06 / 5.60
   * - ``offset_pretrim_sigma_mv`` (8.5 to 14.1)
     - 11.24
     - 11.17
     - 11.34
     - 11.24 / 11.17 / 11.34
     - 11.24 / 11.17 / 11.34
   * - ``offset_pretrim_mv`` (reported)
     - 38.78
     - 37.54
     - 40.26
     - 38.78 / 37.54 / 40.26
     - 38.78 / 37.54 / 40.26
   * - CPU s of the ngspice runs (the whole bench)
     - 667 (674)
     - 718 (726)
     - 726 (733)
     - 531 / 583 / 599 (541 / 595 / 609)
     - 1017 / 1083 / 1173 (whole bench)
   * - of which through the cal switch (rounds)
     - 226 (4)
     - 173 (3)
     - 164 (3)
     -
     -
   * - Largest distance tracked after trim from the model's prediction
     - 3.56
     - 2.41
     - 2.41
     - 2.42 / 2.41 / 2.41
     -

Every row is met at the three corners, every slicer was seen deciding in every deck, every toggle was
bracketed without a conflict, and every search ended without an error. The deck before trim is unchanged, so
the sigma and the largest offset before trim are the same to the last digit. The drawn Nin_p - Nin_n has a
sample sigma of 11.68 mV over the same 144 entries, so the measured sigma is 0.96 of it at tt. The deck before
trim took 284 CPU s at tt and about 400 at ss and ff, against 359 to 400 in the runs on 94a2a9a, so part of the
spread in CPU time is the machine's load.

The residual now includes the difference between the threshold through the switch and the one in use, which
the in-use model left out. The toggle through the switch sat -1 to +2 codes from the in-use model's at the
slicers, 0 to +3 at the comparator at vdd/6 and -1 to +1 at its other two taps. Read at the
middle of each bracket, the threshold through the switch sits above the model's in use by these means (mV):

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12 12 12

   * - Corner
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - vdd/6
     - vdd/3
     - vdd/2
   * - tt
     - +2.03
     - +0.75
     - +0.78
     - +2.01
     - +0.62
     - +0.28
     - +2.74
     - -0.34
     - +0.74
   * - ss
     - +1.18
     - +1.04
     - +0.19
     - +1.22
     - +0.87
     - -0.12
     - +1.30
     - -0.82
     - +1.15
   * - ff
     - +1.92
     - +1.58
     - +0.38
     - +2.46
     - +1.77
     - +0.23
     - +3.22
     - -0.09
     - +1.40

Columns 0 to 5 are the slicers by index. These means carry the model's own error, so they show the trend
rather than the cell's exact figure. The largest residual at tt and ff is the comparator at vdd/6 for seed 11
(-5.24 and -5.73 mV). At tt its toggle through the switch sat two codes above the in-use model's, so its
threshold through the switch was still above the reference at the code where the in-use model put it 3.5 mV
below. At ss it is the comparator at vdd/2
for seed 5 (-3.60 mV), the same slicer and figure as with the in-use model. The residual is 0.41 mV above the
sign-off run of a669455 at tt and 0.13 mV above it at ff (that bench took the logic's decisions through the
switch on transistors as well), and 0.46 mV below it at ss.

At tt one offset after trim sat 3.56 mV from the model's prediction, at the edge of the 4.3 mV range less two
last steps, so it is a bound (the comparator at vdd/2 for seed 9). It decided both ways and its offset after
trim is not the largest at that tap.

Each slot decides once, on its first evaluation after the operating point, as the trial decks of the bench
before did. We checked that against later decisions at tt by hand on commit 41cf2a7: the bench's toggles from
that run, with every slicer at its toggle and at one code below it, in two decks of 16 groups built as the
bench's (333 CPU s), with q read after each of three evaluations. All 288 slots resolved. One code below the
toggle, 23 of 144 slots decided 1 at the second or third evaluation, often alternating (0, 1, 0), and one
comparator slot decided 1 at its first evaluation where the bench's own deck had read a 0. At the toggle, 4 of
144 slots turned to 0 later. Near its toggle a slicer's decision so depends on the one before, and on the chip
offset_cal and zq_cal count decisions over their measuring window. Taking the majority of the three decisions
would move 15 of the 144 toggles by one code (11 down, 4 up). With the model's transfer for the step, the
largest residual at tt would stay at 5.24 mV, since seed 11's comparator at vdd/6 is not among them. The bench
keeps one decision a slot, because three evaluations a slot would about double the cost of the decks through
the switch, and the moved toggles change the residual by at most one trim step for those slicers. That check
was run at tt only.

The bench is further over its 500 CPU s at every corner (``doc/failures/mismatch-bench-cost.rst``).

Planted fault
-------------

``tests/faults/trim_end_bits_swapped.patch`` wires the trim's bits t0 and t4 to each other's DAC resistor, a
slip that reading the ladder from the wrong end makes. Code 1 then lowers the threshold by 16 steps and code 16
by one, so the transfer is not monotonic in the code. Its own short bench, ``benches/trim_transfer.py``,
measures the transfer of one slicer (vdd/4 on CK, no mismatch) at tt on transistors at 19 codes: 0, both ends
(±31), and ±2^k and ±(2^k - 1) for k = 1 to 4, which sets each magnitude bit against the sum of the bits below
it. Each code has its own slicer, three to a clk_buf as in the lane, with eight decisions over 66 mV of range
(last step 0.45 mV). The offset must fall as the signed code rises, since offset_cal with ``trim_polarity`` 0
keeps the half in which the decisions turn to ones as the code rises. The bench prints
``trim transfer has the wrong sign`` when the offset at +31 is not below the one at -31, and
``trim transfer is not monotonic`` when any step between neighbouring codes rises by more than the last step of
the search, and exits 1 in both cases. A slicer that was not seen deciding both ways fails it too, with its own
line.

On the clean cells at tt (commit cdf902b, transistor schematic) the bench printed ``trim_step_mv = -1.87538``
and exited 0 in 35.9 CPU s. The offsets ran from +56.41 mV at -31 through +0.29 mV at 0 to -59.86 mV at +31, and
the smallest fall between neighbouring codes was 1.33 mV (0 to +1). On a copy of the same tree with the fault
applied (``patch -p1``) it printed ``trim transfer is not monotonic`` and exited 1 in 33.5 CPU s: code +1 gave
-30.67 mV and +2 gave -3.30 mV, +15 gave -57.76 mV and +16 gave -1.04 mV. Only one slicer position at tt is
walked. The fault is in the cell, so it is the same at every position and corner.

The mismatch bench itself is no longer the fault's target, since its three corners cost some 2000 CPU s. Under
the fault its model would take the transfer from the five measured codes, where +12 keeps its 12 steps but +24
moves the threshold by 9 (bits 3 and 4, with bit 4 at the weight of one), so the bracketing would start many
slicers far from their toggles, and their decisions through the switch could turn more than once as the code
rises. We expect the bench to fail on a toggle left open after six rounds or on decisions that are not
monotonic, rather than print a large residual. That run was not made.
