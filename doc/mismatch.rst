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

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Setting
   * - Seeds
     - 1 to 16, ``numpy.random.default_rng(seed).normal(0, 8 mV, (7, 2))``: rows 0 to 5 are the slicers
       (index 3·interleave + threshold, as in the lane model), row 6 the comparator, columns Nin_p and Nin_n
   * - Seed-free group
     - every shift 0, for each position's systematic offset
   * - Offset before trim
     - trim code 0, seven decisions of successive approximation, 46 mV of range, last step 0.57 mV
   * - Trim search
     - ``offset_cal`` and ``zq_cal`` in Icarus, ``trim_polarity`` 0 as the lane's training writes it
   * - Offset after trim
     - the logic's codes on the code bits, six decisions, 20 mV of range, last step 0.45 mV

The offsets are found inside one transient. While a slicer's clock is low, a behavioural source moves its input
against the decision it has just made, by a step that shrinks to 0.55 of itself each cycle. A radix above one
half lets a later step undo a decision taken on an input that had not quite settled. The offset is the input less
the reference at the end. All 17 groups (153 slicers) are one deck before trim and the 16 seeds' groups are one
deck after. Every deck runs with the lane's 2 ps step ceiling.

The searches are the logic's own. ``tests/rtl/mismatch_tb.sv`` holds one offset_cal and one zq_cal for each
seed and answers their trial trims from a table of decisions. Each decision in the table is the transistor
slicer's, simulated with the input tied to its reference through the cal switch (cal = 1) and the trial code on
the code bits, and read on the first evaluation after the operating point. A decision that the table lacks is
listed and answered as for a slicer without offset, so the search carries on. The bench then simulates every
listed decision of all seeds in one deck and runs the logic again, and stops when nothing is asked. A bisection
takes six decisions, so the searches end after six rounds. zq_cal is stopped once its three tap trims are set.

Figures
-------

``offset_residual_mv`` is the largest offset after trim over the six slicers, the three taps and all seeds.
``offset_pretrim_sigma_mv`` is the sample sigma of the offsets before trim after each position's seed-free
offset is taken off, and ``offset_pretrim_mv`` the largest offset before trim. The bench exits non-zero when a
simulation or the logic fails, or when the draws do not act: a measured sigma under half of the sample sigma of
the drawn Nin_p - Nin_n over the same entries, or no offset more than 1 mV from its seed-free value.

Results
-------

The figures below come from the sign-off run of ``.ci/run`` on a clean clone of commit a669455 (one ngspice thread
a run, the transistor schematic, pre-layout with estimated wire loads). The machine ran the blocks, lane and
mismatch benches side by side, with a load of up to 19 processes on 8 cores in the first half hour, which moves
CPU seconds by up to a third for the same work.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 34

   * - Figure (limit)
     - tt
     - ss
     - ff
     - doubled wire, tt / ss / ff
   * - ``offset_residual_mv`` (at most 8)
     - 4.83
     - 4.06
     - 5.60
     - 4.04 / 4.04 / 4.90
   * - ``offset_pretrim_sigma_mv`` (8.5 to 14.1)
     - 11.24
     - 11.17
     - 11.34
     - 11.31 / 11.17 / 11.38
   * - ``offset_pretrim_mv`` (reported)
     - 38.78
     - 37.54
     - 40.26
     - 38.35 / 37.31 / 39.93
   * - CPU s of the bench
     - 1017
     - 1083
     - 1173
     - 1010 / 1033 / 1001

The drawn Nin_p - Nin_n has a sample sigma of 11.68 mV over the same 144 entries, so the measured sigma is
0.96 of it at tt, as expected for a shift that sits directly on the input pair.

Every row is met at the three corners and with doubled wire loads. The offsets left after trim lean negative.
Half a trim step (about 0.9 mV) of it comes from the search, which keeps the lowest code that decides 1, so the
threshold ends below the reference by up to one step. The rest is the difference between the offset with the
input tied to the reference through the cal switch, which the logic trims, and the offset in use, where the input
side sees the pad's source instead of the reference's 2 kOhm. The largest after trim is the comparator at vdd/6
at tt (-4.83 mV, seed 7) and at ff (-5.60 mV, seed 11, with slicer 3 of seed 6 at the same figure), and the
comparator at vdd/6 and vdd/2 at ss (-4.06 mV). The comparator at vdd/3 stays within 1.6 mV at every corner.

Against the sign-off run of 98effb3 on the bench before (5.02, 3.87 and 5.06 mV after trim, 11.20, 11.19 and
11.31 mV of sigma, 38.84, 37.71 and 40.05 mV before trim at tt, ss and ff), the residual moved by -0.19, +0.19 and
+0.54 mV, the sigma by at most 0.04 mV and the largest offset before trim by at most 0.21 mV. The decks now take
the trim bits from two kit cells a slicer and put every slicer's decision on one edge, which moves single
offsets by a step of the search either way.

A hand run at tt on the same commit, with the sign-off running beside it, gave the same figures (4.83, 11.24 and
38.78 mV) in 1040 CPU s: 265 s for the deck before trim, 68 to 99 s for each of the six rounds of trial decisions
and 253 s for the deck after trim. That is still about three and a half times the plan's 300 s
(``doc/failures/mismatch-bench-cost.rst``). A 4 ps step ceiling took about a quarter off, but moved the offsets
by -0.32 mV on average and stopped five of eight decks at ff on a time step too small, so the decks stay at the
lane's 2 ps. The bench's decks changed only in their sources and kit cells, so the other benches were not rerun
for this change.

Planted fault
-------------

``tests/faults/trim_end_bits_swapped.patch`` wires the trim's bits t0 and t4 to each other's DAC resistor, a
slip that reading the ladder from the wrong end makes. Code 1 then lowers the threshold by 16 steps and code 16
by one, so the decisions are not monotonic in the code, and the bisection lands off. In a short script walking the
logic's bisection over an ideal code map with this swap, half of the needed trims drawn at the measured sigma end more
than 8 mV off, so among the 144 offsets of a run a miss of the row is all but certain at every corner. The
trim polarity cannot undo it, because the fault is in the magnitude's order and not in its sign.

On a patched checkout of commit 0053936, whose decks ran at a 4 ps step ceiling, the bench ran with all 16 seeds
at tt and at ss. It printed
``offset_residual_mv`` = 19.26 at tt and 19.15 at ss (the row's limit is 8 mV) in 914 and 1001 CPU s. At both
corners offset_cal stopped the searches of seeds 3 and 13 at the end of the trim range, and 41 (tt) and 14 (ss)
of the 144 offsets after trim sit at the edge of the 20 mV search range, so the figure is a lower bound. The
fault was not run by hand at ff. With half of all offsets expected to miss, the chance that 144 offsets at ff all
stay within 8 mV is far below one in a million, and the bench prints its figures whatever the trims.

In the sign-off run of 98effb3, on the bench before, the fault printed 19.51 at tt and 19.43 at ss, but its rerun
at ff had not finished when the sign-off's 60-minute limit on a fault ran out. The bench now takes about 1000 to
1200 CPU s a run, and a fault's reruns at three corners, two at a time, would add some 40 minutes to CI, whose
whole run must finish within 120. The fault therefore stays out of the ``[[fault]]`` list of
``signoff/breakoutdq.toml`` and on the pending list (``fault-circuit-2``) until the bench is cheaper.
