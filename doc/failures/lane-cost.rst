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
     - lane 999.5 and 750.1 (51,975 and 38,023 iterations), tx 141.2 and 108.6, clock 74.1 and 64.0 (12,898
       and 9,930 iterations)
     - lane 0 / 254 and 0 / 254 errors, 53.13 and 53.10 mV, 0.452 and 0.452 UI, 0.27348 and 0.27348 pJ/bit;
       tx received heights 62.23, 59.31, 62.54 and 62.29, 59.10, 62.47 mV, ``tx_delay`` 135.56 and 135.31 ps;
       clock arrival within 0.03 ps
     - kept
   * - 2. Slicer clock of the block benches from a sine into its INVx4
     - strobe 103.6 and 92.6 (11,484 points) at tt
     - tt: step 2.417 and 2.416 ps, range 108.32 and 108.42 ps, slips 0 and 0; ss: step 2.61 and 5.75 ps, and no
       longer monotonic; ff: step 8.27 and 5.03 ps, codes 1 and 2 read late with both
     - not kept
   * - 3. Trim search outward from 0 (``blocks.next_trial``, since removed with the bench's own trim search)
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

We had set no tolerance for the strobe sweep before attempt 2, which ran in the strobe-only run at tt and in the
whole bench at ss and ff, stopped in the lane deck once the strobe figures were out. At tt it moved every code's
delay by +0.57 ps, since the INVx4 output edge into ``ck_in`` is a little slower, and each code's delay relative to
code 0 by at most 0.24 ps, and it saved 11 s. At ss it failed. Code 62 read the delay of code 61, so it took effect
one period after the edge that the sweep reads, and the step to code 63 came to 5.75 ps against 2.61 ps with the
pulse source. The sweep's code arrives 0.1 period before a source edge, and the sine's slower edge moves
``ck_in`` by a few picoseconds against it, which was enough to move that switch across the read edge. We went
back to the pulse source.

At ff the sweep reads codes 1 and 2 at the delay of code 0 with either source, and code 4 as well with the pulse
source (55.64, 55.64, 55.64, 60.58 and 55.62 ps for codes 0 to 4). That is the 8.27 ps step of the README's ff
column, which is not a row. The reading on the second period after each code change has little margin, and a
longer dwell would cost a period a code.

Attempt 3 finds what the binary search finds whenever the decisions are monotonic in the trim
(``tests/test_sources.py`` checks every boundary from -31 to 32). Trims of -3 to +4 take five runs or fewer.
Beyond them it costs more than the binary search, seven runs up to +-8 and up to eleven at the ends.

Attempts 4 and 5 were tried on the transmit run first. Both lower the eye heights by more than 0.4 mV and move
the symbol timing, so a larger ceiling is a looser control and was dropped before any lane run. Attempt 6
suggests that the 2 ps ceiling is itself about 0.5 mV from a finer solution, and it costs more.

Results at every corner
-----------------------

The whole ``pin.py lane`` sequence ran once at ss and once at ff at commit b64dfae, with attempts 1 and 3. The
figures before are those of the sign-off run in the README (commit d0fb601), whose cells, benches and sources are
those of commit b1a2c27. At tt the changed runs were made one at a time as above, and the tt figure for the runs
before the lane deck adds them to the unchanged runs of the profile run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, before and after
     - ss, before and after
     - ff, before and after
   * - PRBS errors / bits compared
     - 0 / 254, 0 / 254
     - 1 / 254, 1 / 254
     - 0 / 254, 0 / 254
   * - Worst eye height (mV)
     - 53.13, 53.10
     - 47.1, 47.11
     - 52.3, 52.24
   * - Worst eye width (UI)
     - 0.452, 0.452
     - 0.38, 0.380
     - 0.47, 0.473
   * - Energy (pJ/bit)
     - 0.2735, 0.2735
     - 0.238, 0.2377
     - 0.317, 0.3169
   * - Strobe step and range (ps), slips
     - 2.417 and 108.32, 0, not rerun
     - 2.61 and 128.2, 2.605 and 128.24, 0 and 0
     - 8.27 and 98.8, 8.270 and 98.78, 0 and 0
   * - Lane deck CPU (s)
     - 999.5, 750.1
     - 964, 736.9
     - 1026, 762.1
   * - Lane deck points, iterations
     - 16,436 and 51,975, 9,777 and 38,023
     - 9,975 and 37,270 after
     - 9,882 and 39,686 after
   * - Runs before the lane deck, CPU (s)
     - 479.0, 382.5
     - 361.1 after
     - 409.6 after

A last run of ``benches/pin.py lane --corner tt`` at commit 41f9aad, with attempts 1 and 3, gave 0 errors in 254
bits, 53.12 mV, 0.452 UI and 0.2735 pJ/bit, the same trims and strobe code (41) as the profile run, and a strobe
step and range of 2.417 and 108.32 ps. It printed ``lane_cpu_s`` = 751.8 and ``lane_bench_cpu_s`` = 1081, against
999.5 and 1478 in the profile run.

The trims came out +1 at every slicer at ss in two runs, and +2 +2 +1 +2 +2 +1 at ff in three. The strobe sweep
took 151 s at ss and 140 s at ff, against 104 s at tt.

What is left
------------

The lane deck now costs 740 to 760 s a corner, and about 77 % of its points sit at the 2 ps ceiling that its
accuracy needs. It is within 16 % of the 8,600 points that the ceiling allows over 17.2 ns, so sources and
breakpoints cannot bring it to 400 s. That would take about 40 ms a point against the 75 ms that 1418 BSIM-CMG
devices take now, or fewer simulated symbols. The compared symbols started at symbol 53 or later at the three
corners, 13 or more after the 40 of settling, so the lane could drop one word (``WORDS = 24`` in
``benches/pin.py``). That saves 8 of 204 UI (about 30 s) and leaves 5 symbols of slack. It was not tried here,
because the bench's word count is outside these files.

The runs before the lane deck now take 360 to 410 s against 200. The strobe sweep (104 to 151 s) is at its
2 ps ceiling on 76 % of its steps, and its reading on the second period after each code change has no room for a
shorter dwell. ``tx_prerun`` (93 to 115 s) and ``clock_arrival`` (53 to 64 s) are now at their ceilings too, and
their lengths (10 words, 24 clock cycles) are set outside these files. ``pin.py blocks`` alone runs the leg
sweep, the levels and the strobe sweep (117 s at tt), which none of the kept attempts changes. With five lane
runs and six blocks benches, CI's simulations come to about 5 x (380 + 750) + 6 x 120 = 6,400 CPU s, against
about 8,100 before.

Runs side by side
-----------------

The sign-off run of 98effb3 took 145 minutes, and the lane runs set most of it: each lane bench ran the block
runs one after another before its lane deck, and its wall time was the sum of every run in it. The strobe walk,
the receiver's fits and the ladder sweep need nothing from the zq block, so ``benches/pin.py`` now starts them
in two threads beside the zq block's runs and the driver fit, each ngspice on its own core. The CPU seconds of
each run are now those of its own ngspice process (``spice.run_counted`` reaps it with ``os.wait4``), because
the process-wide child time mixes in the runs of the other threads.

The level sweep (``zq.level_figures``) spent 160 of its CPU seconds at ss on its first operating point, about
3,000 iterations through gmin stepping in the default sparse solver. With ``.options klu`` it took 37 s, and the
levels moved by less than 1e-10 V. KLU did not help the transients: the strobe walk took 482 s with it against
441 s without, the driver run 141 against 143, and the zq offset run 138 against 116.

Both changes leave every figure as it was. Hand runs on commit a9e3be7 with the changes, one corner each, on the
machine shared with other runs (load 5 to 8 on 8 cores). The blocks run had the threads but not yet KLU in the
level sweep, and the lane run had both:

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - CPU s of the bench
     - Figures against the sign-off run of 98effb3
   * - ``pin.py blocks --corner ss``
     - 11 min 5 s (21 min in the sign-off run)
     - 1159 (1106)
     - the same, every figure to its printed digits
   * - ``pin.py lane --corner tt``
     - 37 min 9 s (44 min in the sign-off run)
     - 2600 (2260), the lane deck 1220 (998)
     - the same, every figure to its printed digits

The CPU seconds rose with the machine's load, as the same decks did in the profile above. A shorter step ceiling
for the strobe walk was tried as well: ``tran 2p stop 0 5p`` took it from 441 to 275 s at tt, but moved a code's
delay by up to 6.2 ps and the largest step from 2.15 to 3.49 ps, so the 2 ps ceiling stays. ``reltol = 2e-3``
saved 3 % and trapezoidal integration 4 %, which is within the load's spread.

Sign-off on two cores
---------------------

The sign-off run of a669455 took 26,816 CPU s, which on a machine with two cores would not finish within CI's
120 minutes. The sign-off now runs the lane bench at tt, ss and ff, which carries the block rows, the blocks bench
at ss alone, reduced to the transmit side and the logic's ZQ, the mismatch bench at three corners, the logic's
bench once, and the three faults. The doubled-wire margins and the crossed corners moved to ``make wire-sweep``
and ``make crossed``. We held every change to the same figures as before, within 1 mV, 0.01 UI, 0.2 ps of strobe
delay or 1 % of energy, and never raised ``reltol``, ``abstol`` or a step ceiling.

The runs below are hand runs with one ngspice thread on a machine shared with other simulations. Where a before
and after pair is given, both decks ran side by side on the same machine at the same time.

.. list-table::
   :header-rows: 1

   * - Attempt
     - CPU s, before and after
     - Figures, before and after
     - Result
   * - 1. ``.options klu`` in the lane deck and 24 words (192 symbols) in place of 25
     - lane deck 918 to 1060 in the sign-off run of a669455, 902 at tt on commit 94e8a76 (load 7 to 11)
     - tt: 0 / 254 and 0 / 254 errors, 53.8 and 53.81 mV, 0.50 and 0.497 UI, 0.276 and 0.2759 pJ/bit; the
       compared symbols start at symbol 46, 6 after the 40 of settling
     - kept
   * - 2. ``.options klu`` on every other transient deck, side by side at tt on the decks of attempt 1
     - driver fit 180.4 and 144.3 (repeated: 168.9 and 134.1), TX run 186.3 and 175.1, clock arrival 60.3 and
       56.7, slicers 108.3 and 103.0, zq trims 66.4 and 60.3, zq offsets 121.8 and 122.9, strobe walk 442.0 and
       438.9
     - the same accepted time points in every deck, and no saved waveform moved by more than 7 µV
     - kept
   * - 3. A shorter TX run (7 words with 24 of settling, 6 words with 16), at tt with the codes of attempt 1
     - 174.8, 130.8 and 114.3
     - ``tx_delay`` 111.02, 111.43 and 111.55 ps
     - not kept: the symbol boundary that times the neighbours and the forwarded clock moved by 0.4 ps
   * - 4. The blocks bench on the transmit side alone: zq block, driver and crosstalk fits, the logic's ZQ on a
       transmit-side model (no receiver, ``train.py --zq-only``) and the model's eye on its codes
     - 1069 to 1109 in the sign-off run of a669455, 390 at ss on commit 94e8a76 (zq block 219, driver fit 165,
       ZQ on the model 7)
     - ``model_eye_height_mv`` 52.8 and 52.74 mV at ss, the same ZQ codes (0 17 33 49 / 49 34 15 0); with the
       5 Ohm termination 0.54 mV (395 CPU s)
     - kept
   * - 5. The logic's cases and trainings on one Verilator build
     - the logic's bench 1342 in the sign-off run of a669455, 254 with its build; one training 94.7 and 10.2
     - the same codes, trims, cycle counts and case records
     - kept (``doc/training.rst``)

The lane bench at tt on commit 94e8a76, with attempt 1 but before attempts 2 and 5, took 2311 CPU s: the zq
block 204, the strobe walk over every code and back 494, the driver fit 183, the slicers 85, the clock arrival
58, the training 98, the TX run and the level sweep about 230, and the lane deck 902. With the new clk_div
(commit 3e817fd) the same bench took 2289 CPU s and its lane deck 975, with the same figures. Attempts 2 and 5
take about 150 CPU s more out of each lane bench.

The strobe walk is now the largest run before the lane deck. It simulates 388 periods of the slicer clock, 37,296
accepted points over 64.7 ns, nearly all at the 2 ps ceiling, so its cost follows its length. Each code is read
in the fourth period of its dwell, after the retiming and the varactors' kick, and the walk back steps down one
code every two periods. We found no shorter walk that keeps both. The lane deck itself is at about 900 CPU s
against the plan's 620: the driver's twelve legs (552 transistors) and the six deserialisers (300) are half its
devices, and device evaluation is most of its time.

The sign-off run of 91d405a on a clean clone, on 8 cores beside two sweeps (load up to 18), took 8,724 CPU s user
and 45 s system in 37.8 minutes, against 26,816 CPU s in 81 minutes for that of a669455. Its lane benches took
1849 to 1903 CPU s (lane decks 732 to 796), its blocks bench 330, its mismatch benches 642 to 698 and the logic's
bench 254 with its build. Every figure of the lane at tt and ss is that of the sign-off run of a669455 to its
printed digits, and the lane at ff gave 0 errors in 254 bits, 50.46 mV, 0.497 UI and 0.321 pJ/bit against 50.5 mV,
0.50 UI and 0.321 pJ/bit. With the steps of ``make test`` before the sign-off, a CI run comes to about 8,950 CPU s,
over the 7,500 that a two-core CI needs before the flow and the IBIS-AMI run. The lane benches and the mismatch
benches carry the excess, and both stay on the pending list.
