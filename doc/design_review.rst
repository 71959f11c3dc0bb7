Design review
=============

Reviewers who had no part in the plan read the requirements and the plan and worked concrete cases through
it, by hand and with short scripts. This table keeps each fault they could show, the fix that the plan now
carries, and the test or run that covers it. "To be built" names the part that will carry the test.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A loop that alternated pull-up and pull-down comparisons against R_ZQ dithered at 38 to 40 Ohm at ff,
       with RLM near 0.8, and reported success.
     - serious
     - Each device is searched alone at its own level's drain-source voltage, the level codes follow by fixed
       ratios from 8-bit replicas, pull-down is touched up for the level, and a search ends on a settled
       dither.
     - The blocks bench runs this sequence on a copy of the transistor driver at every corner and prints
       ``rlm`` and ``rout_level0..3``. The logic bench with many start codes and the comparator offset at its
       bound is to be built with the logic.
   * - 2
     - Fixed thresholds at ff (42.5 Ohm termination) put the top tap above the lowest level-3 samples, so every
       0-to-3 step read as 2.
     - serious
     - ref_ladder has a 6-bit tap per threshold, and the thresholds are trained on the received eye.
     - The lane at ff (row ``prbs``), with thresholds taken from the received eye by the lane bench. The logic
       case with the received levels scaled by 8 % is to be built with the logic.
   * - 3
     - PD0 calibrated at VDD/2 gave 43 to 45 Ohm at level 0 (ss), and tangent and chord resistance were mixed.
     - serious
     - PD0 comes from the V_1 point, the series resistor carries two thirds of each leg, and output resistance
       is dV/dI at the level's own pad voltage.
     - Rows ``rout_level0`` to ``rout_level3`` at every corner (blocks bench).
   * - 4
     - With R_ZQ on the node where the pull-down is searched, the node never crosses VDD/2 and PD0 walks to 0.
     - serious
     - Replica B drives an unloaded internal node, and the comparator selects its input.
     - The blocks bench's calibration searches pull-down on an unloaded copy. The zq block and its logic
       cases are to be built.
   * - 5
     - tx_retime re-latched its inputs over 7 of 8 UI, so the logic had one UI to change all 16 outputs.
     - serious
     - All eight inputs are captured on ck1p5 first, and the flow bounds the logic's outputs to that capture.
     - The lane bench changes the inputs 4 UI from the capture edge. The flow's output constraint is to be
       built.
   * - 6
     - A coarse tap change with the clock running sent a runt into the dividers, which slipped by two symbols.
     - serious
     - The strobe code is retimed on the delayed clock and switched while the selected taps agree, and the
       checker resynchronises after every step.
     - ``divider_slips`` from the blocks bench: every strobe code stepped with the clock running into the slicer
       clock buffer and both dividers, held at 0. The logic bench scan with a slip is to be built.
   * - 7
     - With mismatch missing or equal on both input devices, pre-trim and residual offsets read near 0 and the
       row passed.
     - serious
     - Row ``offset_pretrim_sigma`` holds the sample sigma within 8.5 to 14.1 mV, and the bench fails when the
       draws do not act.
     - To be built with the mismatch bench.
   * - 8
     - Two synchronous -35 dB aggressors and ISI left about 8 mV of peak-distortion eye at ss.
     - serious
     - The budget carries a peak-distortion and a PRBS7 column, and the row is measured on the PRBS7 eye.
     - ``eye_height`` at ss on the lane, aggressors on PRBS7 shifted by 43 and 86 symbols. The model's
       peak-distortion figure is to be built with the model.
   * - 9
     - Nine lane runs of 720 CPU s did not fit CI on 2 cores.
     - serious
     - A lane run simulates 127 compared symbols after 40 of settling, and five lane runs are made in CI.
     - The lane bench prints its CPU seconds, and the CI wall time is recorded at each landing.
   * - 10
     - The forwarded clock's terminations and launch were missing from the energy budget.
     - minor
     - Energy counts the clock's launch at 0.35 V open-circuit swing, taken as the power its source delivers.
     - ``energy`` at tt on the lane.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - A strobe code jump of half a clock period never switches, because the old and new taps are
       complementary and never agree. The strobe stays put, or a runt upsets the dividers, while the logic
       believes the centre is set.
     - serious
     - The logic walks to every new strobe code one adjacent code at a time, overrides included, with a
       single-bit-change code across the clock crossing.
     - The blocks bench steps every adjacent code with the clock running (``divider_slips``). A transistor run
       of a full-range move that counts clock edges, and the logic's walk, are to be built.
   * - 12
     - The strobe scan runs before the thresholds are trained. At ff the top eye moves by about 25 mV, every
       strobe code gives errors, and training times out.
     - serious
     - Errors are counted per slicer against its expected thermometer bit, and strobe and threshold are
       searched jointly on a coarse grid before each is centred.
     - To be built with the logic (a case with the full 30 mV shift).
   * - 13
     - At ff the line spans 84 ps and eyes repeat every 83.3 ps, so an eye centred at delay 0 appears as two
       truncated windows and the scan picks a point 9.7 ps off centre.
     - serious
     - A window that touches an end of the range takes its missing edge from the window one UI away, and the
       code nearest the true centre is chosen.
     - To be built with the logic (clock-to-data phase swept over one UI in the logic bench).
   * - 14
     - The 24 bits from rx_deser to the logic carry no input delays, so the flow leaves them unconstrained.
     - serious
     - Each pin's RX clock is defined at 1.5 GHz, input delays come from rx_deser's simulated clock-to-output
       at both corners, and the flow fails on any unconstrained input.
     - To be built with the flow.
   * - 15
     - One ZQ comparator trim, taken at VDD/2, can leave 7 mV of offset at VDD/6 and RLM near 0.94.
     - serious
     - The comparator is trimmed at each reference tap and keeps three trims, chosen by ref_sel.
     - To be built with the zq block and the mismatch bench (the comparator at all three taps).

Reading of the first lane
-------------------------

The first transistor lane was read with its benches and measurements. Each fault below was shown on a
synthetic waveform or decision stream with a known answer.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L2
     - The lane and the transmitter pre-run placed the symbol boundaries at the mean best phase less half a UI.
       A best phase is the first sample of a flat maximum, so on a PRBS7 PAM-4 waveform with 30 ps
       raised-cosine edges the boundaries fell 21 to 26 ps early, inside the eye, and the samples of its first
       part were counted against the next symbol. The worst width came out 28 % low when clean, 24 % low with
       ISI and 17 % low with 5 ps of sinusoidal jitter.
     - serious
     - ``measure.boundary`` folds each threshold's crossings onto one UI, takes the arc where each eye is
       closed, and puts the boundary in the middle of the arc that all three share. ``measure.align`` uses it
       after the coarse latency search, in ``lane.slicer_eye`` and in ``blocks.tx_prerun``.
     - ``tests/test_lane.py``: widths through ``lane.slicer_eye`` within 2 % of the crossing spread computed
       from the edge formula (clean, ISI, sinusoidal jitter, both), the clean widths by hand, and the
       boundary independent of where the search starts. ``pin.py lane --corner tt`` on the schematic (commit
       040f89e, 1037 CPU s for the lane deck and 1567 CPU s for the bench, one thread): 0 errors in 254 bits,
       eye height 55.1 mV, eye width 0.46 UI. On that run's own waveform the old placement gives the same
       width, because its boundary, 12 ps late, still fell where all three eyes are closed. The transmitter
       pre-run's boundary had been 30 ps late against the 0-to-3 crossings at the TX pad, and it now lands
       within 2.2 ps of them, so the neighbours and the forwarded clock now switch on the victim's edges.
       The same code by hand at ss gave 0 errors, 50.1 mV and 0.40 UI (961 and 1448 CPU s), and at ff 0 errors,
       54.9 mV and 0.49 UI (1038 and 1564 CPU s). ``signoff sim`` of the lane bench at tt (commit ac1e694)
       repeated the tt figures exactly.
   * - L3
     - Each interleave was aligned on its own latency and parity. Both interleaves on the even symbols,
       swapped interleaves, or one interleave one word late all reported 0 errors in 254 bits, and a negative
       latency was accepted when the stream was short enough.
     - serious
     - Each decision is timed by the slicer clock edge that its word read implies, both interleaves are merged
       in time order, and one latency from 0 aligns the merged stream. The compared decisions must alternate
       between the interleaves a UI apart, or the compare fails.
     - ``tests/test_lane.py``: a clean lane gives 0 errors in 254 bits at every divider phase, one flipped
       level gives exactly 2, and each misalignment above (and interleave 0 late, and a lead that needs a
       negative latency) reports errors or fails. The same tt run compares 254 bits at one latency of 14
       decisions, from symbol 59.
   * - L8
     - ``test_energy_per_bit`` compared joules with an absolute tolerance of 1e-12, so twice the answer, zero
       or a negative value passed. The lane took its supply voltage from the peak of a clock, and the clock
       arrival run used 0.7 V for its references at every corner.
     - minor
     - The test compares in pJ against 0.1 pJ/bit, and ``energy_per_bit`` refuses an average power of zero or
       less. The lane and the clock arrival take the corner's vdd.
     - ``tests/test_measure.py``: the known answer, and 2x, 0.5x, 0 and a negative value rejected.
       ``tests/test_lane.py`` and ``tests/test_spice.py``: energy and references at 0.665 V. The tt run gives
       0.269 pJ/bit, where the clock's peak on the same waveform gave 0.273 pJ/bit (ss 0.235, ff 0.311).
