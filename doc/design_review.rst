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
       ``rlm`` and ``rout_level0..3``. The logic bench case ``zq_start_codes_and_offsets`` runs five start codes
       with the comparator offset at +-2 mV and +-34 mV (a listed miss at +2 mV, see L5).
   * - 2
     - Fixed thresholds at ff (42.5 Ohm termination) put the top tap above the lowest level-3 samples, so every
       0-to-3 step read as 2.
     - serious
     - ref_ladder has a 6-bit tap per threshold, and the thresholds are trained on the received eye.
     - The lane at ff (row ``prbs``), with thresholds taken from the received eye by the lane bench. Logic bench cases
       ``levels_scaled_up`` and ``levels_scaled_down`` (received levels scaled by 8 %).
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
     - The blocks bench's calibration searches pull-down on an unloaded copy. The zq block (``cells/zq.sp``) puts replica B
       on its own node, and its bench (``breakoutdq/zq_block.py``) finds every crossing inside the 8-bit range
       at tt, ss and ff. Logic bench ZQ cases on the model.
   * - 5
     - tx_retime re-latched its inputs over 7 of 8 UI, so the logic had one UI to change all 16 outputs.
     - serious
     - All eight inputs are captured on ck1p5 first, and the flow bounds the logic's outputs to that capture.
     - The lane bench changes the inputs 4 UI from the capture edge. ``flow/constraint.sdc`` asks ``tx_msb``
       and ``tx_lsb`` to settle one UI before the capture edge (``clk_ser`` falling) and hold one UI after it;
       on the flow run of 45356e3 (``doc/flow.rst``), timed after global routing with placement parasitics,
       the worst of them misses by 72 ps at slow and holds by 351 ps. No routed figure yet.
   * - 6
     - A coarse tap change with the clock running sent a runt into the dividers, which slipped by two symbols.
     - serious
     - The strobe code is retimed on the delayed clock and switched while the selected taps agree, and the
       checker resynchronises after every step.
     - ``divider_slips`` from the blocks bench: every strobe code stepped with the clock running into the slicer
       clock buffer and both dividers, held at 0. Logic bench case ``divider_slip``.
   * - 7
     - With mismatch missing or equal on both input devices, pre-trim and residual offsets read near 0 and the
       row passed.
     - serious
     - Row ``offset_pretrim_sigma`` holds the sample sigma within 8.5 to 14.1 mV, and the bench fails when the
       draws do not act.
     - ``benches/mismatch.py`` exits non-zero when the measured sigma is under half of the drawn one or no
       offset moves 1 mV from its seed-free value (``tests/test_mismatch.py`` has both cases). The sign-off run
       of a669455 gave ``offset_pretrim_sigma_mv`` 11.24 at tt, 11.17 at ss and 11.34 at ff against 11.68 mV
       drawn (``doc/mismatch.rst``).
   * - 8
     - Two synchronous -35 dB aggressors and ISI left about 8 mV of peak-distortion eye at ss.
     - serious
     - The budget carries a peak-distortion and a PRBS7 column, and the row is measured on the PRBS7 eye.
     - ``eye_height`` at ss on the lane, aggressors on PRBS7 shifted by 43 and 86 symbols. The model gives the
       peak-distortion eye (``bdq_peak_distortion``) for the datasheet.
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
     - The logic walks every move one adjacent code at a time in Gray code (cases ``phase_sweep`` and
       ``divider_slip``), and strobe_dly takes that Gray code at its port and decodes the fine bits behind its
       retiming latches. The blocks bench walks the strobe in Gray steps from code 0 to 63 and back with the
       clock running, and fails on a lost or extra slicer-clock edge. At tt, ss and ff it counted 768 edges
       with none lost or extra and 0 divider slips (``divider_slips``, see the strobe delay line's note).
   * - 12
     - The strobe scan runs before the thresholds are trained. At ff the top eye moves by about 25 mV, every
       strobe code gives errors, and training times out.
     - serious
     - Errors are counted per slicer against its expected thermometer bit, and strobe and threshold are
       searched jointly on a coarse grid before each is centred.
     - Logic bench cases ``threshold_shift_up`` and ``threshold_shift_down`` (every level moved by
       30 mV), and the blocks bench's training at ff, where the joint search also spreads the outer
       thresholds.
   * - 13
     - At ff the line spans 84 ps and eyes repeat every 83.3 ps, so an eye centred at delay 0 appears as two
       truncated windows and the scan picks a point 9.7 ps off centre.
     - serious
     - A window that touches an end of the range takes its missing edge from the window one UI away, and the
       code nearest the true centre is chosen.
     - Logic bench case ``phase_sweep`` (clock-to-data phase at 2/8, 4/8, 5/8 and 6/8 UI).
   * - 14
     - The 24 bits from rx_deser to the logic carry no input delays, so the flow leaves them unconstrained.
     - serious
     - Each pin's RX clock is defined at 1.5 GHz, input delays come from rx_deser's simulated clock-to-output
       at both corners, and the flow fails on any unconstrained input.
     - ``flow/constraint.sdc`` defines ``rx_clk_0`` .. ``rx_clk_15`` at 666.6 ps, takes the input delays of
       each pin's ``rx_q`` from ``flow/rx_deser_timing.tcl`` (rx_deser's bench deck at ss and ff,
       ``benches/blocks/rx_deser_timing.py``), and ``benches/flow.py`` adds the endpoints that
       ``check_setup -unconstrained_endpoints`` lists to ``route_violations``. On the flow run of 45356e3,
       timed after global routing, the count was 0; that run had not finished routing (``doc/flow.rst``).
   * - 15
     - One ZQ comparator trim, taken at VDD/2, can leave 7 mV of offset at VDD/6 and RLM near 0.94.
     - serious
     - The comparator is trimmed at each reference tap and keeps three trims, chosen by ref_sel.
     - zq_cal trims the comparator at each tap and applies the three trims by ``ref_sel``
       (case ``zq_start_codes_and_offsets``), and the zq block's bench gives the offset at each tap. The
       mismatch bench runs zq_cal's trim search in Icarus on the transistor comparator (the slicer cell behind
       the zq cell's sources) at each tap for 16 seeds. The largest offsets after trim at vdd/6, vdd/3 and vdd/2
       were -4.83, -1.09 and -4.04 mV at tt, -4.06, -1.09 and -4.06 mV at ss and -5.60, -1.54 and -4.07 mV at ff
       in the sign-off run of a669455 (``doc/mismatch.rst``), where ``offset_residual`` was 4.83, 4.06 and 5.60 mV.

Reading of the first lane
-------------------------

The first transistor lane was read with its cells, benches and measurements, its debug waveforms at ss and at
tt with doubled wire loads, and short runs of the block benches. Rows L2, L3 and L8 were shown on a synthetic
waveform or decision stream with a known answer.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - At ss the top slicer of interleave 1 decides about 8 ps after ckb_s crosses, and the strobe put the
       crossing at the tallest point of the pad's eye. The short level 3 of 0 0 3 0 (symbol 73) fell through
       the threshold 9 ps after the crossing and read as 2, so the lane made 1 error in 254 bits at ss.
     - serious
     - The logic's strobe scan counts errors on the decisions of the lane model, whose sampling instant carries
       the clock chain from the bench source (lane-loaded arrival at code 0, every strobe code's delay) and the
       slicer's fitted clock-to-sample delay. The lane takes its strobe, thresholds and trims from that
       training.
     - ``prbs`` at ss on the lane bench, and ``decision_error_ps``, the trained decision instant against the
       centre of the transistor eye at each threshold (budget 3 ps), in the runs below the table.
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
   * - L4
     - The code bits fed the sources of tx_leg's inner pass gates, so each level change drew the leg's
       switching current from the code lines. Every bench tied the codes to ideal rails.
     - serious
     - The MSB and LSB are decoded once in tx_driver into four one-hot level lines, and each leg selects its
       level with a tristate inverter a level whose code bit sits on a gate. A 200 pF decoupling capacitor
       in tx_driver is sized for 17 mA for one UI at 1 % droop. Every bench drives the code bits from kit
       inverters.
     - ``benches/blocks/tx_driver_tran.sp`` with an INVx1 on each code bit: level 3 settles at 349.9 mV at tt
       (250 mV before), gating spread 3.4 ps at tt and 5.5 ps at ss (still listed), MSB to LSB skew 1.8 ps.
       The lane bench drives the driver's codes from kit inverters at every corner. The receiver's code bits
       (strobe code, ladder codes, slicer trims, calibration switches) come from an INVx1 each in the lane
       deck and in the strobe walk, ladder table and trim search of ``breakoutdq/blocks.py``
       (``lane.code_line``). The schematic lane at tt with them (``benches/pin.py lane --corner tt`` on commit
       bc1bff4) gave 0 errors in 254 bits, a 54.5 mV and 0.50 UI eye and 0.268 pJ/bit, as with the bits on
       the rails. Its deck took 1051 CPU s against 937 s for the rails on the same day, for 66 more INVx1.
       The lane was not run at ss or ff with them.
   * - L5
     - The stand-in calibration kept the code of a dither pair nearer the reference by voltage. A comparator
       can't tell that, and with a decision-only end rule level 1 read 55.8 Ohm at tt.
     - serious
     - zq_cal decides on comparator decisions alone. Pull-up searches keep the first code that reaches the
       level, pull-down searches the middle of the dither, and PD2 and PD1 are touched up at their levels.
     - ``rout_level0..3`` and ``rlm`` on the logic's codes at every corner (blocks bench). The logic bench
       case ``zq_start_codes_and_offsets`` runs five start codes at +-2 mV and +-34 mV of comparator offset;
       its +2 mV and +34 mV runs are a listed miss, because 2 mV at V1 moves PU1 by about 1.4 codes.
   * - L6
     - PU = PD = 63 at one level drew 13.6 mA at tt and 16.7 mA at ff, and a code written to the level in use
       moved the pad mid-symbol.
     - serious
     - regs resets the driver codes to high impedance, takes a write only while the transmitter idles, and
       refuses PU0 or PD3 other than 0 and PU_k + PD_k over 63, with a flag.
     - Logic bench case ``illegal_codes``.
   * - L7
     - tx_mux4 was a pass-gate mux where the specification names a NAND mux. 3 ps of quadrature error on ck90
       and ck270 gave 4.66 ps of jitter and 6.93 ps of duty error at ss.
     - serious
     - A quarter-rate NAND mux: a NAND3 a lane on the data and two clock phases, two NAND2 into a NOR2, with
       clock dummies so every phase carries the same load. The clock-phase tolerance is in the serialiser's
       port table.
     - ``benches/blocks/tx_serialiser.sp`` at ss with 3 ps of quadrature error: 3.79 ps of jitter and 6.02 ps of
       duty error, 0 wrong bits (tt 3.33 ps, ff 3.82 ps). With doubled wire at ss 4.12 ps, which is listed.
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

The lane runs that L1 and C1 name were made by hand with ``benches/pin.py lane`` at tt, ss and ff on the cells
and benches of commit 921b436 (transistor schematic, the codes from the logic's training on the fitted model,
every receiver code bit from a kit inverter). Each compared 254 bits with 0 errors. The trained decision
instants sat -1.2 to +3.6 ps from the transistor eye's centre at tt, -2.0 to +1.7 ps at ss and -0.3 to +4.8 ps at
ff, so the 3 ps budget holds at ss only and stays listed.

Reading of the changed plan
---------------------------

The training chain and the leg gating changed, so the plan was read again by a reviewer with no part in them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - A model without the slicer's clock-to-sample delay, or with a clk_rx delay taken from a clean clock,
       moves the trained centre by 5 to 10 ps on transistors, while about 9 ps is left at ss.
     - serious
     - The fit takes the slicer clocks' arrival from the forwarded clock through the board, pads, clk_rx,
       strobe_dly and clk_buf with the six slicers and both dividers as loads, the delay of every strobe code,
       and each slicer's clock-to-sample delay and aperture.
     - ``decision_error_ps`` on the lane bench at every corner (budget 3 ps).
   * - C2
     - A ladder tap settles with a time constant near 25 ns at ss, so a scan that counts right after a move
       lags by about two codes.
     - serious
     - The fit measures each tap's time constant, the model settles the taps with it, and vref_scan waits
       VREF_SETTLE word cycles after every move.
     - Logic bench case ``vref_scan_up_and_down``: the centres up and down agree.
   * - C3
     - Five lane, six blocks and six mismatch runs, a flow and the faults' reruns come to about 37 minutes on
       8 cores.
     - serious
     - Four faults only, cost targets with recorded attempts, and CI wall time and CPU recorded at each
       landing.
     - ``doc/failures/lane-cost.rst`` records the attempts. CI wall time and CPU are recorded at each landing.
       The logic fault is ``tests/faults/zq_pulldown_sense.patch`` (rtl bench). The circuit fault on
       ``model_eye_height`` is ``tests/faults/rx_term_lost_zero.patch``, a termination of 5 Ohm for 50 Ohm. On a
       patched copy the blocks bench at ss printed 0.79 mV against 50.8 mV clean (model, 637 CPU s, see
       ``doc/model.rst``). The second circuit fault, on the mismatch bench, is
       ``tests/faults/trim_end_bits_swapped.patch``. In the sign-off run of 98effb3 it gave 19.51 at tt and 19.43
       at ss, but its rerun at ff had not finished when the sign-off's 60-minute limit on a fault ran out. The
       bench now takes about 1000 CPU s a run, and on a patched checkout of 0053936 it printed
       ``offset_residual_mv`` 19.26 at tt and 19.15 at ss (``doc/mismatch.rst``), so the fault is back in the
       ``[[fault]]`` list. The layout fault waits for a flow that finishes (``doc/flow.rst``).
   * - C4
     - ami_eye could read an IBIS file from older cells and codes.
     - serious
     - Each lane run builds its own corner's IBIS model from its own runs and codes.
     - To be built with the IBIS file and the AMI run.
   * - C5
     - With the ZQ pad open, every pull-up code holds the pad high, the search walks to code 0, and a model
       that reads the floating pad as 0 V dithers at the rail and reports success.
     - serious
     - A dither at a rail or a code outside its level's window is an error that keeps the previous codes.
       The zq block's bench shows that an open pad rests at 0.47 to 0.65 V, above every tap, and the model's
       open pad decays towards a given rest.
     - Logic bench cases ``zq_open_pad_holding``, ``zq_open_pad_decaying`` (to 0 V) and
       ``zq_open_pad_decaying_to_rest`` (to 0.639 V), each ending in zq_rail with the codes kept.

Reading of the logic, model and corners
---------------------------------------

The landed logic, model and corners were read as a whole: the cells and the lane deck, the logic and its bench,
the measurements and their tests, the sign-off configuration and its cost, the flow and the AMI libraries, with
short runs of the project's own decks and cases. Rows R13 to R21, R26 and R27 belong to the logic, the flow and
the IBIS-AMI model, and name the part that will carry their test where it is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The sign-off run of a669455 took 81 minutes and 26,816 CPU s on 8 cores, about 224 minutes on 2, before the
       flow, two faults and IBIS-AMI were added.
     - serious
     - The lane bench carries the block rows, the blocks bench keeps ``model_eye_height`` at ss on the ZQ codes
       alone, the doubled-wire margins and the crossed corners became recorded sweeps, the logic runs on
       Verilator, the lane deck uses KLU, and the mismatch bench trims on a slicer model.
     - CI's user CPU and wall time in each closing note. The sign-off run of 91d405a on a clean clone took 8,724 CPU s user in 37.8 minutes on 8 cores, against 26,816 CPU s and 81 minutes for that of a669455, and is still over the 7,500 CPU s of a two-core CI before the flow (pending row ``ci-time``, attempts in ``doc/failures/lane-cost.rst``).
   * - R2
     - The trim fault's reruns of the mismatch bench at three corners would add about 3,150 CPU s, and a layout
       fault on a flow row would rerun the whole flow.
     - serious
     - Each of these faults gets its own short command.
     - The trim fault ``tests/faults/trim_end_bits_swapped.patch`` has its own command, ``benches/trim_transfer.py``: the trim transfer of one transistor slicer at tt over 19 codes, which must be monotonic and of the sign offset_cal assumes. On the clean cells it printed ``trim_step_mv = -1.875`` in 37 CPU s, and on the patched copy ``trim transfer is not monotonic`` (code +15 at -57.8 mV, +16 at -1.0 mV) in 40 CPU s, in the sign-off's fault check. The layout fault is to be built with the flow.
   * - R3
     - The two dividers power up in any of four states each, so interleave 1's word lands 83 + 167·k ps after
       interleave 0's while the logic takes all 24 bits on one clock.
     - serious
     - One clk_div cell divides ck_s and retimes the second interleave's clocks from it on ckb_s, and the lane
       reads all 24 bits on the logic's RX word clock.
     - The clk_div bench (``benches/blocks/rx_deser_check.py``) starts the divider in each of its 16 states by ``.ic`` and counts slips and phase errors: 0 and 0 over 768 edges at tt, ss and ff, with ck1p5_1 80.7 to 83.5 ps after ck1p5_0 (``doc/cells/rx_clocking.rst``). ``tests/test_clk_div_phase.py`` tests that check, and ``test_compare_catches_words_on_another_phase``, ``test_compare_reads_both_interleaves_on_one_edge`` and ``test_compare_refuses_a_stopped_word_clock`` in ``tests/test_lane.py`` test the lane's read on ck1p5_0. The lane at tt on the new cell carried PRBS7 with 0 errors in 254 bits.
   * - R4
     - The strobe line's tap step follows the chain's resistors and its fine step the transistors, so the line is
       not monotonic at two crossed corners and its step exceeds 3 ps at two others.
     - serious
     - Both steps are to follow the same devices.
     - ``make crossed`` records the crossed corners (``doc/crossed_corners.rst``). The repair is not built
       (pending row ``crossed-strobe_dly``).
   * - R5
     - The supply rails are ideal, so the driver's decoupling and the budget's 10 mV of supply noise are never
       exercised.
     - minor
     - A package R-L on each supply in the lane.
     - Not built (pending row ``review-supply``).
   * - R6
     - The forwarded clock's launch is an ideal 0.35 V source, while a launcher from the 0.7 V rail would draw
       about 3.7 mW.
     - minor
     - State it in the datasheet.
     - The datasheet (not written yet, pending row ``datasheet``).
   * - R7
     - Reading ck_out on its falling edge, or the pad levels at the sweep's first point, passed every test.
     - serious
     - Each step from waveform to figure is a function with its own tests.
     - ``tests/test_strobe_walk.py`` (``blocks.strobe_delays`` and ``blocks.walk_clocks``), the
       ``test_pad_levels_*`` cases of ``tests/test_zq.py`` (``zq.pad_levels``) and the ``test_model_eye_*`` cases
       of ``tests/test_lane.py`` (``lane.model_eye``): known answers, a swapped edge or sign, both orders of a
       worst, and garbled input.
   * - R8
     - A slicer that never decides reads 0 mV before and after trim, and with the three CKB slicers dead the
       pooled sigma stays inside its row.
     - serious
     - Every slicer position must be seen deciding, or the mismatch bench fails.
     - ``test_a_dead_position_fails_the_bench``, ``test_a_dead_position_after_trim_fails_the_bench`` and ``test_a_dead_slot_through_the_cal_switch_fails_the_bench`` in ``tests/test_mismatch.py``; every mismatch run checks every slicer's latch in every deck.
   * - R9
     - The lane's eye spanned symbols 40 to 166 while the compare took the last 127 decisions.
     - minor
     - The eye, the energy and the decision instant are taken over the compared symbols.
     - ``test_eye_ignores_a_symbol_before_the_compared_span`` and
       ``test_eye_closes_on_a_symbol_at_the_end_of_the_compared_span`` in ``tests/test_lane.py``.
   * - R10
     - The mismatch bench printed a note on an offset_cal or zq_cal error and exited 0.
     - minor
     - The mismatch bench fails on a search error. The blocks bench runs the logic's ZQ alone, so nothing in it
       waits on the receiver's training.
     - ``test_a_search_error_fails_the_bench`` and ``test_searches_that_ran_out_of_time_fail`` in ``tests/test_mismatch.py``. The blocks bench runs ``train.py --zq-only``.
   * - R11
     - The listed miss ``zq_start_codes_and_offsets`` left every run of that case out of the failures.
     - minor
     - Each run of the case is named, only the runs that miss today are listed, and any other miss fails.
     - ``tests/test_rtl_bench.py`` on synthetic results, and the logic bench, where the logic fault now fails the
       ten unlisted runs of that case.
   * - R12
     - The ``ami_eye`` pending row said that the AMI model was not built, while the pass-through libraries were.
     - minor
     - Reworded.
     - The pending list.
   * - R13
     - A pin's check flag went to the next pin.
     - serious
     - Register the pin with the write.
     - To be built with the logic (a case training pins 0 and 15).
   * - R14
     - The logic bench trained only pin 0.
     - serious
     - Every RX clock in the bench, cases on two pins or more.
     - To be built with the logic.
   * - R15
     - A time-out left its engine running, and a restart took the old run's result.
     - serious
     - A time-out aborts its engine, which writes nothing after.
     - To be built with the logic (a case with a short time-out).
   * - R16
     - ZQ level 1 sits on a rounding boundary, and the comparator trim leaves a one-sided residual.
     - serious
     - Searches at both bracketing trims, codes averaged, and the PU rounding shared between resistance and
       voltage.
     - To be built with the logic (logic bench ZQ case at tt, ss and ff over one trim step of offset).
   * - R17
     - The logic maps to twice its cell budget.
     - serious
     - One shared driver-code set, one write port a field, synchronous reset where allowed, no port buffers.
     - To be built with the logic (cells by module after synthesis and routing).
   * - R18
     - The flow cannot route as configured.
     - serious
     - 30 % utilisation, routability-driven placement, per-pin port regions.
     - To be built with the flow (flow rows).
   * - R19
     - Repair after the clock tree chased the word-to-serial crossing.
     - serious
     - A safe hand-over in the logic with its exception in the SDC.
     - To be built with the logic and the flow (flow setup slack).
   * - R20
     - Smaller logic gaps: the fine scan's last ladder wait, MEASURE of 0 or 128 and above, raw resets on word-clock
       flip-flops, seven unexercised error paths, bench settings taken from the model.
     - minor
     - Each mended or stated.
     - To be built with the logic (logic bench cases).
   * - R21
     - The IBIS-AMI route had holes: no channel or eye in pyibis-ami, a failed AMI_Init or a dropped algorithmic
       model passing unseen, pass-through models.
     - serious
     - IBIS from each lane run, the project's own channel solve and eye, Tx and Rx AMI that carry the level
       offsets, edges and clock times, every load checked.
     - To be built with the IBIS-AMI model (``ami_eye`` at every corner).
   * - R22
     - The cost table did not add up once a fault with its own command counts twice.
     - serious
     - A table from measured figures, and this sign-off held to 7,500 CPU s before the flow and IBIS-AMI.
     - CI's user CPU in each closing note, and the cost of each bench in that sign-off run on the pending list (``lane-cpu``, ``mismatch-cpu``, ``ci-time``). The blocks bench (330 CPU s), the logic's bench (254 with its build) and the trim fault's command (38 to 44 CPU s a run) meet their lines.
   * - R23
     - The open work orders still ordered the old route.
     - serious
     - Filed again on the changed plan.
     - None needed.
   * - R24
     - Doubled wire at tt ran nowhere, and the sweep went stale after a cell changed.
     - serious
     - Every doubled-wire figure at every corner of its row in the sweep, with a hash of the cells and benches.
     - ``make wire-sweep`` (``doc/wire_loads.rst``) and ``test_table_matches_the_cells_and_benches_it_ran_on`` in
       ``tests/test_sweeps.py``, which fails when a hashed file changes after the sweep.
   * - R25
     - Under the 5 Ohm termination the receiver's training stops at the strobe stage, so a bench that fails on an
       early stop would print no ``model_eye_height``.
     - serious
     - The blocks bench runs only the logic's ZQ before the model's eye.
     - The blocks bench fits the transmit side and runs the logic's ZQ alone, with no pin enabled, on a model file that has no receiver. By hand at ss on commit 94e8a76 it printed ``model_eye_height_mv`` 52.74 clean and 0.54 with the 5 Ohm termination (``doc/model.rst``), and the sign-off's fault check fails that row.
   * - R26
     - Pinning level 1's voltage doubles its rounding into its resistance.
     - serious
     - The PU rounding is shared between resistance and voltage, with searches at both bracketing trims.
     - To be built with the logic (logic bench ZQ case at tt, ss and ff).
   * - R27
     - A deterministic comparator cannot tell which bracketing trim is nearer, a logic fault built once by make
       would simulate a stale model, and the flow's RX input delays assumed one deserialiser clock.
     - minor
     - Averaging at both trims, a ``build`` key on the logic fault, input delays from the divider's phase test.
     - The logic fault's entry has ``build = "make rtl-model"``, and the logic bench also rebuilds when a source
       no longer matches its build's hashes. The second interleave's word clock sits 80.7 to 83.5 ps after the first in the divider's phase bench, recorded beside the RX input delays in ``flow/constraint.sdc``. The averaging is to be built with the logic.
   * - D1
     - ZQ codes from 0 °C miss 55 Ω at 100 °C (ss, ff); a strobe step down can move an edge beyond one step.
     - serious
     - Retrain after temperature or supply moves; no strobe move during reception.
     - Documents only.
