Lane deck and blocks bench over their CPU budgets
=================================================

The lane deck (``lane.lane_deck``, run by ``benches/pin.py lane``) cost 880 to 1030 CPU seconds a corner against
its budget of 400, and the runs of ``pin.py lane`` before it (the block figures and the code search) about 480 to
520 against 200. CI runs five lane decks and six blocks benches, so these two set its wall time.

Every figure below is from the transistor schematic, run by hand with one ngspice thread on a shared machine
(load 10 to 17 on 8 cores). Each before and after pair at tt used the same codes, timing and corner. CPU seconds
are the ngspice child's user and system time, which varies by about 10 % with the machine's load (the same trims
deck took 19.2 to 22.5 s), so the Newton iterations, which do not vary, are given where they matter.

Profile at tt
-------------

The profile run repeats ``pin.py lane`` at tt on commit b1a2c27, with ``rusage all`` added to each deck. Points
are the accepted time points that ``wrdata`` wrote.

============================ =========== ======== ========= ========== ===========================
Run                          Transistors Points   Rejected  Iterations CPU s
============================ =========== ======== ========= ========== ===========================
lane deck (17.2 ns)          1418        16,436   37        51,975     999.5
``tx_prerun`` (7.2 ns)       524         6,855    12        19,719     141.2
``strobe_sweep`` (22.3 ns)   220         12,946   0         49,632     103.6
``trims``, 6 runs (1.77 ns)  262         1,895    0         5,905      121.2 (19.2 to 20.6 a run)
``clock_arrival`` (4.7 ns)   432         4,135    2         12,898     74.1
``ref_table`` (DC)                                                     25.1
``levels``, ``legs`` (DC)                                              13.8
============================ =========== ======== ========= ========== ===========================

The runs before the lane deck came to 479 s. Device evaluation takes about 85 % of the lane's time, and each
point needs 3.2 Newton iterations, so the cost follows the number of points.

In the lane deck the median step was 1.18 ps, 45 % of the steps were under 0.5 ps and 4,687 were under 10 fs, the
smallest 8e-18 s. Those steps sit exactly at the ramp ends of the source edges. The neighbours' PWL sources and the
forwarded clock's pulse sources share nominal edge times, but the pulse source builds its breakpoints from a period
printed to 0.1 fs, so the two sets drift apart by attoseconds to a few femtoseconds. ngspice takes a step of that
size, restarts the integration order and doubles its way back up, about a dozen points each time. About 4,100 of
the tiny steps were at the neighbours' and clock's edges, and about 550 at ck1p5's pulse edges against the TX data
lines. The transmit run showed the same pattern.

The other items looked at:

* Power-up is short. The supplies ramp over the first 100 ps and the first word is captured at 200 ps, about
  1 % of the lane deck.
* The lane simulates 200 symbols. The compared symbols started at 54 (interleave 0) and 55, so 14 symbols
  more than the 40 of settling are simulated before them.
* The strobe sweep runs 133 periods: 4 for power-up, then each of the 64 codes for 2 periods, read on the
  second (``dwell=2``, ``settle=1``). It was already at its 2 ps step ceiling on 76 % of its steps.
* The trim search is a binary search over -31 to 31, so it takes five or six runs even when the trims are
  +1 and +2, as they are at tt.

Attempts
--------

We held every change to the figures of the run it touches: eye height within 1 mV, eye width within 0.01 UI,
energy within 1 %, the same bit errors and bits compared, the same trims, and no new divider slip. ``reltol``,
``abstol`` and ``trtol`` were never raised. Attempts 4 to 6 give the change from the transmit run of attempt 1.

.. list-table::
   :header-rows: 1

   * - Attempt
     - CPU s, before and after
     - Figures, before and after
     - Result
   * - 1. Every source breakpoint on one femtosecond grid (``lane.instant``), the forwarded clock as PWL on the
       neighbours' edge times, the TX data changes moved onto the pad's symbol grid, ck1p5 from sines
     - lane 999.5 and 750.1 (9,777 points), tx 141.2 and 108.6 (4,119 points)
     - lane 0 / 254 and 0 / 254 errors, 53.13 and 53.10 mV, 0.452 and 0.452 UI, 0.27348 and 0.27348 pJ/bit;
       tx received heights 62.23, 59.31, 62.54 and 62.29, 59.10, 62.47 mV, ``tx_delay`` 135.56 and 135.31 ps
     - kept
   * - 2. Slicer clock of the block benches from a sine into its INVx4
     - strobe 103.6 and 92.6 (11,484 points) at tt
     - tt: step 2.417 and 2.416 ps, range 108.32 and 108.42 ps, slips 0 and 0; ss: step 2.61 and 5.75 ps, and no
       longer monotonic; ff: step 8.27 and 5.03 ps
     - not kept
   * - 3. Trim search outward from 0 (``blocks.next_trial``)
     - trims 121.2 (6 runs) and 67.4 (3 runs)
     - trims +2 +1 +1 +2 +1 +1 in both
     - kept
   * - 4. Step ceiling 4 ps (``tran 2p stop 0 4p``), trtol 7 as before
     - tx 108.6 and 82.8
     - heights -0.87, -0.86, -1.05 mV, ``tx_delay`` -1.49 ps
     - not kept
   * - 5. Step ceiling 3 ps, trtol 7
     - tx 108.6 and 80.3
     - heights -0.41, -0.66, -0.64 mV, widths +0.006, +0.012, 0 UI, ``tx_delay`` -0.58 ps
     - not kept
   * - 6. Step ceiling 4 ps with trtol 1
     - tx 108.6 and 139.6
     - heights +0.51, +0.47, +0.05 mV, ``tx_delay`` -0.25 ps
     - not kept

Attempt 1 removed the tiny steps (4 under 10 fs, the smallest 2.9 fs) and left 79 % of the steps at the 2 ps
ceiling. Points fell by 41 % and CPU by 25 %, because the longer steps need 3.9 Newton iterations each. The data
changes move by less than half a UI, so they stay at least 290 ps from either ck1p5 capture edge. With ck1p5 a
sine, the only breakpoints left in the lane are the forwarded clock's, two a UI, and the neighbours and data
lines share them. No eye height moved by more than 0.12 mV.

We had set no tolerance for the strobe sweep before attempt 2. At tt it moved every code's delay by +0.57 ps,
since the INVx4 output edge into ``ck_in`` is a little slower, and each code's delay relative to code 0 by at most
0.24 ps, and it saved 11 s. At ss and ff it failed. Code 62 at ss and code 1 at ff read the delay of the code
before them, so they took effect one period after the edge that the sweep reads, and the largest step came to
5.75 ps at ss against the 2.61 ps of the pulse source (the sign-off run in the README, same cells and sweep).
The sweep's code arrives 0.1 period before a source edge, and the sine's slower edge moves ``ck_in`` by a few
picoseconds against it, which was enough to move the switch across the read edge. We went back to the pulse
source. The sweep's reading on the second period after each code change has little margin at ss and ff, and a
longer dwell would cost a period a code.

Attempt 3 finds what the binary search finds whenever the decisions are monotonic in the trim
(``tests/test_sources.py`` checks every boundary from -31 to 32). Trims of -3 to +4 take five runs or fewer.
Beyond them it costs more than the binary search, seven runs up to +-8 and up to eleven at the ends.

Attempts 4 and 5 were tried on the transmit run first. Both lower the eye heights by more than 0.4 mV and move
the symbol timing, so a larger ceiling is a looser control and was dropped before any lane run. Attempt 6
suggests that the 2 ps ceiling is itself about 0.5 mV from a finer solution, and it costs more.

What is left
------------

At tt the lane deck now costs about 750 s, and 79 % of its 9,777 points sit at the 2 ps ceiling that its
accuracy needs. The deck is within 14 % of the 8,600 points that the ceiling allows over 17.2 ns, so sources
and breakpoints cannot bring it to 400 s. That would take about 46 ms a point against the 77 ms that 1418
BSIM-CMG devices take now, or fewer simulated symbols. The lane could drop one word (``WORDS = 24`` in
``benches/pin.py``), since the compared symbols start 14 symbols after the 40 of settling. That saves about
8 of 204 UI (about 30 s), and it was not tried here because the bench's word count is outside these files.
