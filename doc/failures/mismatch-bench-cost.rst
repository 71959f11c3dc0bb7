Mismatch bench over its CPU budget
==================================

The plan gives the mismatch bench 300 CPU s a run. It needs 144 offsets before trim, six trial decisions for
each of them, and 144 offsets after trim, all on transistors, and a group of one pin's six slicers and the
comparator at its three taps costs far more than the plan assumed.

A group of six slicers on clk_buf with the two dividers took 20 CPU s for 10 clock cycles at tt, half of it
in an operating point that needed source stepping. Without the dividers the operating point converges in gmin
stepping and the same run takes 10 s. The bench now leaves the dividers out (their clock pins are a small part
of the load on CK and CKB), and notes it.

With the trim bits from one kit inverter each, 54 bits a group, the group's transient went from 16 to 46 CPU
s for the same 1044 time points and the same number of iterations. The cells' extracted parasitic networks
triple the matrix. KLU brings it to 35 s. A larger largest step (6 ps for 2 ps) cut the time points from 1044
to 236 but raised the iterations a point from 4 to 15, for a quarter less time, and it was not kept because
the tracked inputs move within a clock phase.

What was kept: the offsets are found by successive approximation inside one transient (seven decisions before
trim, six after), every seed of a run is one deck, and the trial decisions are taken on the first evaluation
after the operating point. The CPU seconds of each run are in ``doc/mismatch.rst``.

Second pass
-----------

The sign-off run of 98effb3 still took 1762 to 2039 CPU s a run, and the mismatch fault could not be rerun at
three corners inside the sign-off's hour. We profiled the decks with ``.options acct`` on two groups at tt, then
tried one change at a time on the same decks. CPU seconds vary with the machine's load (an 8-group deck took
107 s, and the same deck with a looser ``abstol`` 78 s for 1960 and 1947 Newton iterations), so iterations and
time points are given beside them.

================================= ====== ========== ========== ===== ===================================
Deck (tt, 2 groups)               Points Iterations Op its     CPU s Note
================================= ====== ========== ========== ===== ===================================
pretrim, commit a9e3be7           810    3061       140        66.6  85 % of it in device evaluation
trials, commit a9e3be7            190    855        227        15.0
pretrim, two bit cells a slicer   810    3039       137        33.1  kept
same, 3 ps step ceiling           571    2311       137        28.8
same, 4 ps step ceiling           468    2026       137        25.9  kept
same, first edge at 40 ps         453    1977       137        23.7  same offsets to the last digit, kept
same, all edges aligned           441    1843       121        21.6  comparators on the slicers' source
aligned, comparators delayed      546    2144       121        30.0  not kept
================================= ====== ========== ========== ===== ===================================

The six kit INVx3 of each slicer's trim bits were 324 of the 735 transistors of a group. Every bit is static,
so the bench now takes the bits from two kit INVx1 a slicer, one at each level, which brings a group to about
470 transistors and halves each deck. On the profile decks the 18 offsets moved by -0.2 mV on average and by
at most 1.0 mV.

The step stays at its ceiling for about 60 % of the points, so the ceiling sets the count. A 4 ps ceiling keeps
3.9 to 4.1 iterations a point. With 8 ps a trial deck of 16 groups stopped on ``Timestep too small`` at 78 ps.
At ff the full bench's deck before trim stopped the same way at 233 ps with 4 ps, at a node of the cal line's
kit INVx1, so a deck that stops on ``Timestep too small`` is now run again with the lane's 2 ps ceiling.
The 4 ps ceiling is not free of error. On the full deck before trim at tt, 2 ps put the 144 offsets 0.32 mV
higher on average (rms 0.51 mV, at most 1.97 mV) and the largest at 38.58 mV against 37.44 mV, in 311 CPU s for
16 groups against 237 for 17. The limited rows moved by less than 0.2 mV, so the ceiling was kept
(``doc/mismatch.rst``).

Moving the CKB slicers onto a second clk_buf fed from the opposite phase puts every slicer's decision on one edge
and shortens each deck by half a period. Delaying the comparators' own source by 14.5 ps to meet that edge added
the source's breakpoints and cost more than it saved, so the comparators keep the common source and decide about
15 ps ahead of the slicers.

What did not help:

* ``abstol=1e-10`` and ``method=trap`` left the points and iterations as they were (1947 and 1911 iterations
  against 1960 on 8 groups).
* A trial deck's operating point takes about 435 Newton iterations of gmin stepping on 16 groups, and its
  transient about 240 on two. ``noopiter`` skips the direct attempt, which always fails, and takes 100
  iterations off.
  Source stepping took 470 iterations, and with a gmin factor of 100 the dynamic gmin stepping failed and fell
  back to the slower steppings.
* Starting each round's operating point from the last state of the round before (``wrnodev`` and
  ``.nodeset``) converged in 11 iterations, but ngspice with KLU spends about 1.7 ms a nodeset in each iteration.
  With all 24,500 nodes the operating point took 430 CPU s, with the 3,900 nodes outside the kit cells' networks
  81 s, against 79 s for gmin stepping. With fewer nodes set the direct attempt fails again. It was not kept.

With all of the kept changes, on commit 0053936 (ff on 140a165), the bench took 929 CPU s at tt, 975 at ss, 2238
at ff (five decks stopped at 4 ps and ran again at 2 ps, see ``doc/mismatch.rst``) and 921 at tt with doubled
wire, against 1762 to 2039 in the sign-off run of 98effb3. At tt the deck before trim took 237 s, the six rounds
of trial decisions 74 to 90 s each (491 in all) and the deck after trim 188 s. That is still about three times
the plan's 300 s, but a fault's rerun at three corners now fits the sign-off's hour. The two limited rows moved
by less than 0.2 mV, and the largest offset before trim by -1.40 mV at tt (``doc/mismatch.rst``).

What is left is the slicers' own evaluation. A group has about 470 transistors, 342 of them in its nine slicers,
each point needs about four Newton iterations at the 4 ps ceiling, and each trial deck's operating point takes
more iterations than its transient. Two ideas were not tried for lack of time: five decisions after trim in a 12
mV range (one period of the 6.4 in that deck), and keeping one ngspice session through the six rounds, in which
each round's operating point might start from the last one without nodesets.

Back to the 2 ps ceiling
------------------------

At ff the 4 ps ceiling stopped five of the eight decks on a time step too small, and the reruns at 2 ps cost
about 1030 CPU s, more than the ceiling saved. It also moved the offsets by -0.32 mV on average, about half of the
search's last step. The decks now run at the lane's 2 ps alone, with no rerun. In the sign-off run of a669455 the
bench took 1017, 1083 and 1173 CPU s at tt, ss and ff, with the largest offset before trim within 0.21 mV of the
bench before at every corner (``doc/mismatch.rst``). The two kit cells a slicer and the single clock edge are
what is left of the second pass, and the bench is still about three and a half times the plan's 300 s.

Third pass: the trims on a slicer model
---------------------------------------

The plan now gives the bench 500 CPU s a run and has the logic search on a slicer model made from transistor
figures, so the six rounds of trial decks went. Each attempt below ran at tt by hand with one ngspice thread,
on a machine shared with other benches (load 8 to 10 on 8 cores). CPU seconds are the ngspice children's user
and system time, with the whole bench's children (Icarus too) in brackets. On these decks a group of nine
slicers costs about 2.5 CPU s a clock period, whatever else the deck holds, so a run's cost follows the number
of group-periods.

.. list-table::
   :header-rows: 1
   :widths: 40 14 10 10 10 16

   * - Bench at tt
     - CPU s
     - Before trim
     - Trials
     - After trim
     - Figures (mV)
   * - commit 7811ed2, six rounds of trial decks
     - 1114 (1126)
     - 327
     - 523
     - 264
     - 4.83, 11.24, 38.78
   * - commit 8641fdf, the model, four transfer groups, four decisions after trim from the prediction
     - 622 (631)
     - 396
     -
     - 226
     - 3.36, 11.24, 38.78
   * - commit 94a2a9a, two transfer groups with the CK and CKB slicers sharing their points, three decisions
       after trim
     - 531 (541)
     - 359
     -
     - 172
     - 3.17, 11.24, 38.78

The figures are the residual, the pre-trim sigma and the largest pre-trim offset. The deck before trim holds
the 16 seeds' groups unchanged, so its two figures came out the same to the last digit. The residual changed
because the logic now finds other trims, for a reason given in ``doc/mismatch.rst``.

The first attempt measured the transfer at four codes on every position (four groups more in the deck before
trim) and tracked the offsets after trim from the model's prediction in four decisions. The second takes the
CK and CKB slicers' points together, which drops two groups, and tracks in three decisions, since the
prediction was at most 1.9 mV off. It then was at most 2.4 mV off at every corner, against a range of 4.3 mV.
Four decisions and a 7.2 mV range cost 54 s more on the same 16 groups.

What was not kept:

* A transfer of three codes (-24, 0, +24) on every position would save another group, but it puts the slicer
  at vdd/12 about 1 mV off at code 12, half a trim step.
* Six decisions before trim would take 13 % off that deck, but its last step grows to 1.04 mV, and both the
  largest offset before trim and the model's prediction get that much coarser.
* The operating point is about 5 % of a deck (135 Newton iterations and 8 CPU s on eight groups), so a cheaper
  one would not help much. With ``gminsteps=0 srcsteps=4`` the operating point failed.
* One pair of bit cells for a whole group would take about 7 % of the devices off, but one INVx1 would then
  carry the DAC current of up to 54 bits and move their levels by tens of millivolts.

With the second attempt the bench took 531, 583 and 599 CPU s of ngspice at tt, ss and ff (541, 595 and 609 for
the whole bench), on commit 94a2a9a. That is about half of the bench before, but still 6 to 20 % over the plan's
500. Both decks are set by their group-periods: 19 groups for 7.66 periods before trim and 16 groups for 3.66
after it come to 204, at 2.5 CPU s each at tt and 2.9 to 3.1 at ss and ff. The 16 seeded groups alone, with
the seven decisions that 46 mV of range at 0.57 mV needs before trim and three after it, come to 181
group-periods, which is 525 to 555 CPU s at ss and ff before any transfer or seed-free group. We found no way under 500
at ss and ff without a coarser measurement, so the budget stays missed.

The trim fault no longer reruns this bench. Its own bench, ``benches/trim_transfer.py``, walks one slicer over 19
codes at tt in one deck of 19 slicers on seven clk_buf, and took 35.9 CPU s on the clean cells and 33.5 on the
faulty copy at commit cdf902b, against the plan's 100 a run.

Fourth pass: decisions through the cal switch
---------------------------------------------

The logic now searches on decisions taken through the cal switch on transistors, bracketed around the in-use
model's toggle (``doc/mismatch.rst``). That adds one short deck a round to the bench. The runs below were made
by hand at tt with one ngspice thread on a machine shared with other benches, CPU seconds as in the third pass.

.. list-table::
   :header-rows: 1
   :widths: 40 12 10 12 10 16

   * - Bench at tt
     - CPU s
     - Before trim
     - Through the switch
     - After trim
     - Figures (mV)
   * - commit 94a2a9a, the in-use model alone
     - 531 (541)
     - 359
     -
     - 172
     - 3.17, 11.24, 38.78
   * - commit 41cf2a7, one code a slicer a round
     - 667 (674)
     - 284
     - 226 (111, 96, 18, 1)
     - 157
     - 5.24, 11.24, 38.78

The four rounds held 16, 16, 9 and 1 groups (144, 144, 36 and 1 slots). Every slicer needs a 0 and a 1 one
code apart, so two slots a slicer and two full rounds are the least any bracketing can do. Of the 144 slicers,
129 were done after two rounds, 14 after three and one after four. The first two decks cost 6 to 7 CPU s a
group, where the deck before trim costs about 2 a group and clock period, because the operating point with
the cal line high takes more than half of a deck.

We measured a deck of eight full groups through the switch at tt with ``.options acct``, one run at a time
beside the bench:

.. list-table::
   :header-rows: 1
   :widths: 52 14 14 20

   * - Deck of 8 groups (tt)
     - CPU s
     - Newton iterations, all
     - Iterations at the operating point
   * - cal line high, q read 0.75 of a period after the first evaluation (kept)
     - 43 to 47
     - 850
     - 506
   * - the same, q read at 0.5 of a period
     - 39
     -
     -
   * - cal line low throughout (decisions in use, for comparison only)
     - 20
     - 481
     - 135
   * - cal line low at the operating point, rising through 50 Ohm and its kit INVx1 from t = 0, first
       evaluation 40 ps later
     - 54
     - 934
     - 496
   * - cal line high, ``.ic`` of 0 on the 72 q nodes
     - 58
     - 635
     - 290
   * - cal line high, ``.nodeset`` of 0 on the 72 q nodes
     - 44
     - 788
     - 444

What was not kept:

* Reading q at half a period saves about 10 % of a deck, but a slicer that sits within a few microvolts of its
  toggle could take most of the high phase to resolve, and a slot that has not resolved fails the bench.
* The operating point with the cal line low took a quarter of the iterations on one deck. Raising the cal line
  in the transient from a low start did not keep that saving (496 iterations), so the count depends on the
  path that gmin stepping takes, not on the cal line.
* Setting the q nodes, which hold either level at the operating point, did not shorten gmin stepping.
* Three codes a slicer in one round (48 groups) would finish as many slicers as two rounds of one code, at one
  and a half times the slots.
* Tracking the threshold through the switch inside one transient would have to step the code and wait for
  the trim DAC each time (about 1.5 clock periods of time constant from its 100 kOhm ladder and the 2 fF on
  each sink gate), several times the cost of a slot.

With the bracketing the bench took 667, 718 and 726 CPU s of ngspice at tt, ss and ff (674, 726 and 733 for
the whole bench) on commit 41cf2a7, against 531, 583 and 599 on commit 94a2a9a and the plan's 500. The decks
through the switch took 226, 173 and 164 s in four, three and three rounds. The deck before trim, which did not
change, took 284 s at tt and about 400 at ss and ff on a machine at a load of up to 12, so the load accounts
for part of the difference between the corners. The figures are in ``doc/mismatch.rst``.
