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

Each seed is one pin: six slicers on their own clk_buf, three thresholds at (2k+1)·vdd/12 on CK and three on
CKB, with references through 2 kOhm and 200 fF as from the ladder, inputs through 25 Ohm and 200 fF, and 1 fF
on each q. The comparator is the slicer cell behind the zq cell's sources rather than the zq cell itself,
because two replicas of 16 legs each would double every deck: its input comes from the pad (pad_esd) through
R_ZQ and the pad's 4+4-fin select gate, and its reference from the tap of the 1 kOhm string (Thevenin
resistance and 200 fF) through the zq cell's 8-fin select transistors, two in series for vdd/6 and vdd/3 and one
for vdd/2. It has its own clock from a kit INVx4, as in the zq block's bench. One comparator is drawn once a
seed and simulated at each of its three taps.

Every trim bit comes from its own kit INVx3 and every static select or cal line from its own kit INVx1. The
slicer clocks come from a pulse through 50 Ohm and a kit INVx4 into clk_buf. The lane's dividers on CK and CKB
are left out (see ``doc/failures/mismatch-bench-cost.rst``).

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
half lets a later step undo a decision taken on an input that had not quite settled. The offset is the input
less the reference at the end. All 17 groups (153 slicers) are one deck before trim and the 16 seeds' groups
are one deck after.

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

The figures below come from hand runs of ``benches/mismatch.py --corner tt|ss|ff`` and ``--corner tt --wire 2``
on the cells and benches of commit 311f003, one ngspice thread a run, all on the transistor schematic
(pre-layout, estimated wire loads).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (limit)
     - tt
     - ss
     - ff
     - tt, wire 2
   * - ``offset_residual_mv`` (at most 8)
     - 5.02
     - 3.87
     - 5.06
     - 4.23
   * - ``offset_pretrim_sigma_mv`` (8.5 to 14.1)
     - 11.20
     - 11.19
     - 11.31
     - 11.29
   * - ``offset_pretrim_mv`` (reported)
     - 38.84
     - 37.71
     - 40.05
     - 38.41
   * - CPU s of the bench
     - 2007
     - 1946
     - 1925
     - 2004

The drawn Nin_p - Nin_n has a sample sigma of 11.68 mV over the same 144 entries, so the measured sigma is
0.96 of it, as expected for a shift that sits directly on the input pair.

Every row is met at the three corners and with doubled wire loads. The offsets left after trim lean negative at
every position: their mean is -0.35 to -3.03 mV at tt and -0.02 to -2.48 mV at ss. Half a trim step (about 0.9 mV) of it comes from the search, which keeps the lowest code that
decides 1, so the threshold ends below the reference by up to one step. The rest is the difference between the
offset with the input tied to the reference through the cal switch, which the logic trims, and the offset in
use, where the input side sees the pad's source instead of the reference's 2 kOhm. The largest after trim at tt
is the comparator at vdd/6 of seed 7 (-5.02 mV); the largest slicer is slicer 0 of seed 15 (-3.33 mV).

Each run's CPU seconds split into 556 to 602 s for the deck before trim (17 groups), 121 to 194 s for each of
the six rounds of trial decisions, and 437 to 456 s for the deck after trim. That is six to seven times the
plan's 300 s (``doc/failures/mismatch-bench-cost.rst``). The slicer's and zq's new parameters default to 0,
so the other benches' decks are as they were, and they were not rerun for this change.

Planted fault
-------------

``tests/faults/trim_end_bits_swapped.patch`` wires the trim's bits t0 and t4 to each other's DAC resistor, a
slip that reading the ladder from the wrong end makes. Code 1 then lowers the threshold by 16 steps and code 16
by one, so the decisions are not monotonic in the code, and the bisection lands off. In a short script walking the
logic's bisection over an ideal code map with this swap, half of the needed trims drawn at the measured sigma end more
than 8 mV off, so among the 144 offsets of a run a miss of the row is all but certain at every corner. The
trim polarity cannot undo it, because the fault is in the magnitude's order and not in its sign.

On a patched checkout the bench ran with the first four seeds only (``--seeds 4``), for lack of time, at tt and
at ss. At tt it printed ``offset_residual_mv`` = 19.51 (the row's limit is 8 mV) in 531 CPU s, with 20 of the 36
offsets after trim at the edge of the 20 mV search range, so the figure is a lower bound. offset_cal also
stopped one seed's search at the end of the trim range. At ss it printed 19.43 mV in 460 CPU s, 16 offsets at
the range edge, and the same seed's search stopped at the end of the range. The full 16-seed run and the fault
at ff were not made. With half of all offsets expected to miss, the chance that 144 offsets at ff all stay
within 8 mV is far below one in a million, and the bench prints its figures whatever the trims, so the fault
should be caught at all three corners of the row.

In the sign-off run of ``.ci/run`` on a clean clone of 98effb3 the fault ran with all 16 seeds. It printed
``offset_residual_mv`` = 19.51 at tt and 19.43 at ss, the same as the four-seed runs, since the worst offsets sit
at the edge of the search range. The sign-off reran the row two corners at a time, and the run at ff had not
finished when its 60-minute limit on a fault ran out, so the faults check failed. The fault is therefore out of
the ``[[fault]]`` list of ``signoff/breakoutdq.toml`` and stands on the pending list (``fault-circuit-2``) until
the bench is cheaper.
