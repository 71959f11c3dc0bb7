Pin logic
=========

The logic in ``rtl/`` drives 16 DQ pins. Each pin takes a 32-bit word every cycle of the 750 MHz word clock
and sends it as 8 MSB and 8 LSB bits on each 1.5 GHz cycle to tx_retime. On the receive side each pin gets the
24 slicer bits of rx_deser every cycle of its own 1.5 GHz RX clock. Each pin keeps its own driver codes,
thresholds, slicer trims and strobe code. The PRBS source, the PRBS checker, the ZQ engine, the offset engine
and the two scan engines are shared, and the training sequencer hands them one pin at a time.

.. list-table:: Modules
   :header-rows: 1
   :widths: 18 82

   * - module
     - function
   * - ``dq_top``
     - the 16 pins, the shared engines, and the muxes that give the engines the selected pin
   * - ``dq_tx``
     - one a pin: picks data, PRBS or a static level and serialises the word to 8 + 8 bits at 1.5 GHz
   * - ``prbs_gen``
     - PRBS7, 15 or 31, 32 bits a word cycle, shared by the pins
   * - ``dq_rx``
     - the shared checker on the selected pin's RX clock: decode by counting ones, self-synchronising PRBS
       checker, six slicer counters, hand-over to the word clock
   * - ``clock_select``
     - glitch-free choice of the selected pin's RX clock for the checker
   * - ``regs``
     - registers, code rules, the strobe walk of every pin
   * - ``zq_cal``
     - four-level ZQ calibration, one engine for all pins
   * - ``offset_cal``
     - offset trims of one pin's six slicers
   * - ``strobe_scan``
     - joint strobe and threshold search, fine strobe scan
   * - ``vref_scan``
     - scan of one threshold
   * - ``train``
     - the training sequence with its time-outs and status

Ports of dq_top
---------------

.. list-table::
   :header-rows: 1
   :widths: 22 10 12 56

   * - port
     - dir
     - clock
     - description
   * - ``clk``, ``rst_n``
     - in
     -
     - 750 MHz word clock, asynchronous reset (low)
   * - ``clk_ser``
     - in
     -
     - 1.5 GHz serial clock, twice ``clk`` and rising with it
   * - ``bus_write``, ``bus_read``, ``bus_address[11:0]``, ``bus_write_data[31:0]``
     - in
     - clk
     - register bus, one cycle a transfer
   * - ``bus_read_data[31:0]``
     - out
     - clk
     - read data, the cycle after ``bus_read``
   * - ``bus_refused``
     - out
     - clk
     - a driver code write was refused, the cycle after it
   * - ``train_status[15:0]``
     - out
     - clk
     - the status word of the register STATUS
   * - ``tx_data[16*32-1:0]``
     - in
     - clk
     - data words, bit 2i the MSB and 2i+1 the LSB of symbol i
   * - ``tx_msb[16*8-1:0]``, ``tx_lsb[16*8-1:0]``
     - out
     - clk_ser
     - to tx_retime, bit i is symbol i in time order
   * - ``rx_clk[15:0]``
     - in
     -
     - each pin's 1.5 GHz RX clock from clk_div
   * - ``rx_q[16*24-1:0]``
     - in
     - rx_clk
     - from rx_deser, ``rx_q[3i+k]`` is threshold k on symbol i
   * - ``rx_bits[16*16-1:0]``
     - out
     - rx_clk
     - decoded received bits in the same order as ``tx_msb``/``tx_lsb``
   * - ``pu``, ``pd`` ``[16*24-1:0]``
     - out
     - clk
     - driver codes, 6 bits a level, level 0 lowest
   * - ``refs[16*18-1:0]``
     - out
     - clk
     - threshold codes, 6 bits each
   * - ``trims[16*36-1:0]``
     - out
     - clk
     - slicer trims, sign-magnitude (bit 5 set for negative), slicer 3·interleave + threshold
   * - ``strobe[16*6-1:0]``
     - out
     - clk
     - strobe code, Gray coded
   * - ``cal[15:0]``
     - out
     - clk
     - slicer calibration switch of each pin
   * - ``zq_pu_a``, ``zq_pd_a``, ``zq_pu_b``, ``zq_pd_b`` ``[7:0]``
     - out
     - clk
     - replica codes in quarter steps of a driver code
   * - ``zq_in_sel``, ``zq_ref_sel[1:0]``, ``zq_cal``, ``zq_trim[5:0]``
     - out
     - clk
     - comparator input (0 pad A, 1 node B), reference tap (0, 1, 2 for VDD/6, VDD/3, VDD/2), calibration
       switch and sign-magnitude trim
   * - ``zq_cmp``
     - in
     - clk
     - comparator decision, synchronised in two flip-flops

The strobe code leaves the logic Gray coded, so every step of the walk changes one bit where strobe_dly
retimes it. strobe_dly takes the Gray code on ``c5`` .. ``c0`` and decodes its fine bits behind its retiming
flip-flops (``doc/cells/strobe_dly.rst``).

Registers
---------

Addresses are word addresses. Per-pin registers sit at ``0x100 + 16·pin + offset``.

.. list-table::
   :header-rows: 1
   :widths: 12 14 44 30

   * - address
     - name
     - fields
     - reset
   * - 0x000
     - CONTROL
     - [0] start training (reads 0), [2:1] TX mode (0 idle, 1 data, 2 PRBS, 3 static level), [4:3] PRBS
       (0 PRBS7, 1 PRBS15, 2 PRBS31), [6:5] static level, [7] trim polarity, [8] threshold scans downwards
     - 0
   * - 0x001
     - STATUS
     - [3:0] stage, [7:4] error, [11:8] pin, [12] busy, [13] done, [16] a code write was refused (sticky)
     - 0
   * - 0x002
     - PIN_ENABLE
     - [15:0] pins that training visits
     - 0xffff
   * - 0x003
     - HOLD
     - [15:0] keep the pin's trims, [31:16] keep the pin's thresholds and strobe
     - 0
   * - 0x004
     - ZQ_CONFIG
     - [7:0] start code of the first searches, [11:8] cycles from a code change to a decision, [16:12] votes a
       trim step
     - 128, 4, 15
   * - 0x005
     - ZQ_STATUS
     - comparator trims of taps 0, 1, 2 at [5:0], [13:8], [21:16], [27:24] the ZQ error
     - 0
   * - 0x006
     - MEASURE
     - [7:0] RX cycles counted a point, [15:8] RX cycles allowed to lock, [23:16] measurements in the check,
       [30:24] strobe codes in one UI
     - 32, 24, 4, 34
   * - 0x007
     - VREF_SETTLE
     - [11:0] word cycles waited after each threshold move, five ladder time constants
     - 96
   * - 0x008
     - TIMEOUTS
     - time-out of the ZQ, offset, scan and check stages at [7:0], [15:8], [23:16], [31:24], in 4096 cycles
     - 255 each
   * - 0x009
     - CLEAR
     - write [0] = 1 to clear the refusal flag
     -
   * - pin + 0..3
     - DRIVER0..3
     - [5:0] PU, [13:8] PD of that level
     - 0 (high impedance)
   * - pin + 4
     - REFS
     - thresholds 0, 1, 2 at [5:0], [13:8], [21:16]
     - 10, 29, 49
   * - pin + 5, 6
     - TRIMS
     - trims of slicers 0..2 and 3..5, 6 bits each at [5:0], [13:8], [21:16]
     - 0
   * - pin + 7
     - STROBE
     - [5:0] target (write), [13:8] current code, [16] arrived
     - 0
   * - pin + 8
     - CHECK
     - [11:0] errors of the last check (any pin), [12] it locked, [13] this pin passed its check
     - 0

A driver write is refused, and STATUS[16] set, when the transmitter is not idle, so no level can change while
it is in use, when PU0 or PD3 would be nonzero, or when PU + PD at the level would exceed 63. An idle pin sits
at level 0, so a write to level 0 moves a pad that carries no data. ZQ results pass the same rules. Thresholds, trims and the strobe target can be written
at any time. A new strobe target is reached through the walk, one adjacent code every eight word cycles, so a
written override moves exactly as a trained code does. A strobe move while data is being received can disturb
the slicer clocks for a period (``doc/cells/strobe_dly.rst``, Switching).

Training
--------

Writing CONTROL[0] starts the sequence. The transmitters are held idle through reset, ZQ and offset trims,
and send PRBS from the joint search to the end of the check.

.. list-table::
   :header-rows: 1
   :widths: 8 14 78

   * - stage
     - name
     - what happens
   * - 1
     - reset
     - 64 cycles with every engine idle
   * - 2
     - zq
     - the four-level sequence below, once for all pins; on success every pin gets the codes
   * - 3
     - offset
     - each enabled pin's six trims, unless HOLD keeps them
   * - 4
     - joint
     - per pin: the three thresholds moved together by 0, +4, -4, +8, -8, +12, -12 codes, and at each offset
       strobe codes 0, 8, ..., 56, until a code decodes all six slicers without error
   * - 5
     - vref
     - the three thresholds in turn, 33 codes around the current one each
   * - 6
     - strobe
     - fine scan of all 64 strobe codes
   * - 7
     - check
     - MEASURE[23:16] measurements, the first with a fresh lock; the pin passes with zero errors
   * - 8
     - done
     - every enabled pin trained

The driver codes meet 45 to 55 Ω only near the temperature and supply at which ZQ last ran, because the switch
share of each leg gains resistance with temperature while its series resistor does not. Codes found at 0 °C and
used at 100 °C miss 55 Ω at level 1 or 2 at ss and ff. Training must therefore run again whenever the
temperature or the supply may have moved since the last training. With HOLD set on every pin's trims, thresholds
and strobe, training runs ZQ with the transmitters idle and then only the check of each enabled pin, which
sends PRBS.

.. list-table:: Error codes (STATUS[7:4])
   :header-rows: 1
   :widths: 8 20 72

   * - code
     - name
     - cause
   * - 1
     - timeout
     - a stage ran past its TIMEOUTS field, or a measurement never returned
   * - 2
     - zq_trim
     - a comparator trim came out at an end of its range
   * - 3
     - zq_rail
     - a search wanted to step past code 0 or 255 (252 for the touch-up)
   * - 4
     - zq_dither_rail
     - a search settled on a dither that touches a rail
   * - 5
     - zq_window
     - a level code left its window, or PU + PD exceeded 63 after the touch-up
   * - 6
     - zq_count
     - a search took more than 600 decisions
   * - 7
     - offset_range
     - a slicer trim came out at an end of its range
   * - 8
     - no_eye
     - the joint search found no passing point
   * - 9
     - no_lock
     - the checker did not lock before a threshold scan
   * - 10
     - vref_window
     - a threshold scan found no passing code
   * - 11
     - strobe_window
     - the fine strobe scan found no passing code
   * - 12
     - check
     - the final check saw errors or did not lock

ZQ calibration
~~~~~~~~~~~~~~

zq_cal follows the four-level sequence of the architecture. First the comparator is trimmed at each reference
tap with its calibration switch closed: the signed trim is bisected in six steps, each step taking the majority
of 15 decisions, and the first trim whose majority is one is kept for that tap. The three trims are applied by
``ref_sel`` from then on. Replica A's pull-up is searched against V3, V2 and V1, replica B's pull-down against V2
and V1 with its pull-up held at the code just found. A pull-up search keeps the first code of its dither that
reaches the level (the upper turn point), and a pull-down search the middle of its dither. The six level codes
follow by the fixed ratios (PU3 = c3, PU2 = 4c2/3, PU1 = 5c1/3, PD2 = d2/3, PD1 = 2d1/3, PD0 = d1, each rounded
from quarter steps to a driver code). A small divider works these out one bit a cycle. Finally PD2 and PD1 are
stepped on replica A at their level until the comparison toggles.

The pull-up rule matters at level 1. The touch-up holds level 1 by lowering PD1, so a PU1 that is one code weak
raises level 1's output resistance by about 6 %, and at ss the small-signal resistance there already sits a few
per cent above the chord that calibration sets. On the ss blocks run the middle of the dither gave PU1 = 16 and
56.5 Ohm, against 45 to 55 Ohm, and the upper turn point gives PU1 = 17, the code the transistor stand-in had found
(50.8 Ohm). The margin at level 1 is about one PU1 code, which is a limit of the 6-bit driver code there.

Every search takes one decision per code and steps one code toward the reference. It records the code at each
change of direction and ends when the last four turn points alternate between two codes no more than four
steps apart, so a dither widened by the comparator's hysteresis still ends. The result uses the comparator's
decisions alone. A search that wants to step past a rail, a dither on a rail, a code outside its level's window
(PU3 and PD0 20 to 62, PU2 and PD1 12 to 50, PU1 and PD2 5 to 30) or more than 600 decisions ends the
calibration with an error, and the driver registers keep the codes they held. With the ZQ pad open every
pull-up code holds the pad above V3, so the search walks down to code 0 and stops there with zq_rail.

Offset trims and scans
~~~~~~~~~~~~~~~~~~~~~~

offset_cal closes the selected pin's calibration switches and bisects all six trims together in six steps. At
each step the checker counts each slicer's ones over MEASURE[7:0] RX cycles (four decisions a cycle), and the
majority picks the half. The last bracket's middle is kept.

The checker decodes each symbol by counting the ones of its three slicer bits and hunts by predicting each bit
from the received ones. After three clean cycles on a history that is not all zero it locks and runs free, and
then compares every slicer with the bit it should have given for the predicted symbol. Its counts are therefore
per slicer, and a threshold far out of its eye counts its own errors without disturbing the others. A strobe
step can slip the dividers, so every strobe point starts with a fresh hunt, while a threshold scan keeps the
lock it took at the start.

The joint search exists because the thresholds start at the midpoints of the nominal levels, and a shifted
eye (for example all levels 30 mV up) leaves no strobe code that decodes every slicer. It tries seven common
offsets (0, ±4, ±8, ±12 codes), each with the outer thresholds spread by 0, -2 and +2 codes, because the
termination's ±15 % scales the received levels rather than shifting them. At ff the levels came out about 10 %
low, the top eye 31 mV below its nominal threshold and the bottom one 5 mV, so no common offset decoded all
three slicers and training stopped with no_eye; offset -4 with spread -2 finds it. The fine strobe scan
records up to four passing windows. A window at code 0 takes its left edge from the next window less one UI
(MEASURE[30:24] codes), and a window at code 63 its right edge from the previous one plus one UI. The scan
then takes the widest window whose centre lies inside the range, and only when there is none the widest
window with its centre clamped to the range. The same eye is often seen twice, one UI apart, and windows
within two codes of each other count as equal, so the earlier one is kept and the strobe samples as little
late as it can. Each threshold scan waits VREF_SETTLE word cycles after every move, and takes the centre of
its widest passing run, so scans up and down agree.

Latency and reset
-----------------

The long paths are cut by registers, so a few things happen a cycle or two later than the description above
suggests. None of them changes a result: training on ``tests/cases/model_params_tt.json`` gives the same codes
as before and ends after 18,558 word cycles instead of 18,269.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - block
     - what is later
   * - dq_tx
     - each pin registers the transmit mode on the word clock, so a mode change reaches ``tx_msb`` and
       ``tx_lsb`` one word cycle later. A driver write counts as idle only when both the sequencer's mode and
       the pins' copy are idle, so writes are refused for one more word cycle after the transmitter stops
   * - dq_rx
     - the selected pin's bits, their decode, the PRBS select, MEASURE[7:0] less one and the offset mode are
       registered on entry. A clean hunt cycle is counted one RX cycle later, so the checker locks one RX
       cycle after its third clean cycle, though its history already runs free in that cycle. The counts run
       two RX cycles behind the checker, and the word clock copies them and the lock flag when the measurement
       ends and raises ``meas_done`` a word cycle later
   * - dq_top
     - the checker's pin multiplexer and clock switch follow the sequencer's pin one word cycle late
   * - strobe_scan
     - each coarse pass waits one cycle for its registered pick before it decides, and the fine pick takes
       two cycles a passing window and one more before the strobe moves. The joint search's thresholds come
       from a register that lines up with ``refs_write``, so they are written in the same cycle as before
   * - zq_cal
     - nothing: the next dither pair is registered while the search waits for the comparator

The driver codes reset asynchronously, so the pad is at high impedance from power-up. The thresholds, trims,
strobe codes and the CHECK pass flag take a synchronous reset from a two flip-flop synchroniser of ``rst_n``
on the word clock, so they reach their reset values on the second word clock edge in reset and leave it two
edges after ``rst_n`` rises. The word clock must therefore run during reset. On the serial side each pin has
its own synchroniser on ``clk_ser``, which resets only the flag that marks a word's first half. The half word
has no reset and loads zeros from the first serial edge, because the mode resets to idle. The offset brackets
and the strobe search's records have no reset, because every search sets them before it reads them.

Bench
-----

``benches/rtl.py`` (``make rtl``) builds the model library and the testbench on Verilator, runs the cocotb
cases of ``tests/rtl/logic_cases.py`` with fixed seed 1 and lints the logic with ``verilator --lint-only -Wall``.
Pin 0 is closed through the lane model (``breakoutdq/model.py``) at ``tests/cases/model_params_tt.json``: its
TX symbols go into ``bdq_rx_run`` and the decisions come back as its ``rx_q``, the calibration switch calls
``bdq_slicer_cal``, and the ZQ outputs call ``bdq_zq_compare`` or ``bdq_zq_cal`` once a word cycle. The model
decides each symbol 10 symbols after it is sent (its receiver latency on this file), so ``rx_q`` carries each
symbol a word and a quarter late. The checker aligns itself to the stream, so only the harness's own
expectations take the latency into account. The bench prints ``failures``, ``listed_misses``, ``cases`` and
``reset_unknown_bits``, and exits non-zero when anything cannot be built or run. A case that fails stays in the
count. The bench writes each case's codes, stage trace and misses to ``build/rtl/bench/cases/``.

``make rtl-model`` verilates ``rtl/`` with ``tests/rtl/tb_top.sv`` (``--timing``, ``--public-flat-rw`` and
cocotb's VPI library) into ``build/rtl/verilator/`` and compiles it with two jobs. Every case except
reset_unknown and every training (``benches/train.py``) run on that one build, each in its own process and
folder with its own results file. The bench and ``train.py`` call ``make rtl-model`` under a lock first, so a
hand run builds what is missing, and trainings of several corners that start together on a missing build do not
build it twice into one folder. The make rule rebuilds from an empty folder when a source is newer and writes
the sources' SHA-256 beside the build. We check those hashes before anything runs and rebuild once on a
mismatch, because a copied tree can leave the build newer than a source changed after it. reset_unknown is
built and run in Icarus, since Verilator has no unknown state to show, and the bench fails unless that case's
record says Icarus wrote it.

The cases run in up to four processes (``--workers``), the longest first. phase_sweep is split by phase step
into four processes (``BDQ_PHASE_STEPS``) and counts as one case that misses when any step misses. We keep
four for CI, where the sign-off shares 8 cores among its benches and the bench's wall time is then set by its
longest case (zq_start_codes_and_offsets, about 31 CPU s) and the build. A hand run on a loaded machine can
take ``--workers 2``.

The logic fault ``tests/faults/zq_pulldown_sense.patch`` makes the pull-down searches step the wrong way, so
every calibration ends in zq_rail. Its sign-off entry carries ``build = "make rtl-model"``, which rebuilds the
faulty copy's Verilator model from the patched source.

A case that fails and stays in is named in ``tests/rtl/listed_misses.txt`` with its reason, either whole or,
for a case that names its runs in its record, one run at a time as ``case/run``. The bench prints each listed
miss, counts it as ``listed_misses`` and leaves it out of ``failures``. A case with listed runs still counts as
a failure when any other run misses, when its record is missing or names no runs, or when it fails with no run
missing. The bench says so when a listed case or run passes. zq_start_codes_and_offsets names its 20 runs
``offset_+2mV_start_8`` and so on, and the ten runs at +2 mV and at +34 mV of comparator offset stand in the
list. In them the logic's PU1 lands one code above the walk on an offset-free comparator and PD1 four codes
above (16 and 30 against 15 and 26), because 2 mV at V1 is about 1.4 PU1 codes. The runs at -2 mV and -34 mV
pass and gate.

``benches/train.py --params FILE --out FILE`` runs one whole training of pin 0 on a given parameter file and
writes ``pu``, ``pd``, ``refs``, ``trims``, ``strobe``, ``zq_trims``, ``status``, ``trace`` and ``cycles`` as JSON.

.. list-table:: Cases
   :header-rows: 1
   :widths: 26 74

   * - case
     - what it holds
   * - reset_unknown
     - no unknown bit on any output of dq_top in reset and 64 cycles after, every driver code 0
   * - zq_start_codes_and_offsets
     - ZQ from start codes 8, 72, 128, 184, 248 with the comparator offset at +-2 mV and +-34 mV; every code
       within one of the codes a Python walk on the model finds, and the residual offset within 2 mV at
       every tap
   * - zq_shorted_pad, zq_open_pad_holding, zq_open_pad_decaying, zq_open_pad_decaying_to_rest
     - a ZQ error in the zq stage, and the driver codes written beforehand kept. The open pad decays to 0 V in
       zq_open_pad_decaying and to 0.639 V, the transistor pad's rest at tt, in
       zq_open_pad_decaying_to_rest
   * - illegal_codes
     - reset codes 0; shoot-through, PU0 nonzero, PD3 nonzero and writes during a static level and during
       PRBS refused and flagged with the codes unchanged; legal writes taken
   * - train_nominal
     - whole training done, check clean, strobe within 2 codes of the centre that the model's own decisions
       give at the trained thresholds (or of that centre one UI away)
   * - levels_scaled_up, levels_scaled_down
     - the same with the received levels scaled by 1.08 and 0.92
   * - threshold_shift_up, threshold_shift_down
     - the same with every received level moved by +30 mV and -30 mV
   * - phase_sweep
     - the same at clock-to-data phases of 2/8, 4/8, 5/8 and 6/8 UI (phase 0 is train_nominal); at 4/8 UI
       the eye is cut in two by the ends of the strobe range
   * - vref_scan_up_and_down
     - training with threshold scans upwards, then again downwards with the trims held; thresholds within
       one code
   * - divider_slip
     - a two-symbol slip of the words at the 130th strobe step, in the fine scan; training done, check clean, strobe as above
   * - prbs_polynomials
     - training on PRBS7, then the check alone on PRBS15 and on PRBS31 with the trained codes held; both clean
   * - lint
     - Verilator -Wall reports nothing

Results
~~~~~~~

These figures are from the model, never from transistors: ``benches/rtl.py`` at the commit that updates this
table (the pipelined model receiver), on ``tests/cases/model_params_tt.json`` (the model's analytic tt file, not fitted to transistor runs),
seed 1, noise and jitter 0. Training takes about 18,000 word cycles (24 us of simulated time), of which the
three threshold scans take 11,000.

.. list-table::
   :header-rows: 1
   :widths: 24 8 68

   * - case
     - result
     - figures
   * - reset_unknown
     - pass
     - 0 unknown output bits in reset and after it
   * - zq_start_codes_and_offsets
     - pass
     - 20 runs, all done. PU 0, 15, 29, 43 with PD 41, 25, 13, 0 (10 runs) or PU 0, 15, 29, 42 with PD 41, 27,
       14, 0 (10 runs), against 0, 15, 29, 42 and 41, 26, 13, 0 from the Python walk. Trims -20, 0, +1 and
       +21 steps; the worst residual offset is 2.0 mV, at -34 mV before trim, where the comparator's 1 mV
       hysteresis holds the vote one step short
   * - zq_shorted_pad
     - pass
     - zq_rail, codes kept
   * - zq_open_pad_holding
     - pass
     - zq_rail, codes kept
   * - zq_open_pad_decaying
     - pass
     - zq_rail, codes kept: the pad decays with 50 ns, slower than the four cycles a decision waits, so the
       search asks for a code below 0 before it can dither
   * - zq_open_pad_decaying_to_rest
     - pass
     - zq_rail, codes kept: the pad rests at 0.639 V, above every tap, so the pull-up search walks to code 0
   * - illegal_codes
     - pass
     - every refusal flagged, codes unchanged
   * - train_nominal
     - pass
     - refs 13, 31, 50, trims +1, strobe 18 (model's centre 18), check 0 errors in 4 x 32 cycles
   * - levels_scaled_up
     - pass
     - refs 14, 34, 54, strobe 18 (18)
   * - levels_scaled_down
     - pass
     - refs 12, 29, 46, strobe 18 (18)
   * - threshold_shift_up
     - pass
     - refs 18, 37, 56, strobe 18 (18)
   * - threshold_shift_down
     - pass
     - refs 7, 26, 45, strobe 18 (18)
   * - phase_sweep
     - pass
     - strobe 6 (6) at 2/8 UI, 40 (40) at 4/8 UI, 34 (34) at 5/8 UI and 29 (29) at 6/8 UI, every check 0
       errors
   * - vref_scan_up_and_down
     - pass
     - refs 13, 31, 50 both ways
   * - divider_slip
     - pass
     - one slip made, strobe 18 (18), check 0 errors
   * - prbs_polynomials
     - pass
     - PRBS15 and PRBS31 checks locked with 0 errors
   * - lint
     - pass
     - Verilator 5.046 -Wall, no warning

phase_sweep used to miss at three phases. One strobe code in the middle of each eye, about 660 ps after the TX
boundary, read the last symbol of an 8-symbol model call wrong, because the model guessed the symbols not sent
yet (``doc/failures/model-late-samples.rst``). With the model's receiver pipelined, every phase now trains to
the model's own centre.

The whole bench reported ``failures = 0``, ``cases = 17`` and ``reset_unknown_bits = 0``. It took 372 s of
wall time and 993 CPU s in four processes, on a machine shared with other runs (load average 8 on 8 cores), so
it missed the five-minute aim. The longest process was vref_scan_up_and_down (two trainings, 177 s), and a
single training took 70 to 106 s under that load. ``benches/train.py`` took 58 s of wall time and 58 CPU s for
one training on the same machine. Icarus now takes most of that time. Under cProfile one training (36,409 RX
cycles) spent 17.6 s of its 76 s in Python, 1.4 s of that in calls to the model.

With the pipeline stages (0329056), the whole bench ran in one process (``--workers 1``) while CI had the
other cores, and reported ``failures = 0``, ``listed_misses = 1``, ``cases = 17`` and
``reset_unknown_bits = 0`` in 1,403 s of wall time and 1,407 CPU s. Its case files (``build/rtl/bench/cases/``)
match those of 27c928b, which has the timing stages without the reset changes, apart from cycle counts and
stage traces. zq_start_codes_and_offsets and train_nominal rerun on the logic before (98effb3) gave the same
files too, so the listed miss is the same miss. The case table above is from an earlier commit.

On Verilator (commit 1e04f2a, model, seed 1) the whole bench gave every case file of the Icarus bench at
7811ed2 unchanged, stage traces and cycle counts included, and reported ``failures = 0``,
``listed_misses = 10`` (the ten runs above), ``cases = 17`` and ``reset_unknown_bits = 0``. The CPU figures
count the bench's child processes, the simulators with their Python, on a machine shared with other runs.

.. list-table:: Cost of the logic's bench, Icarus at 7811ed2 against Verilator at 1e04f2a
   :header-rows: 1
   :widths: 52 16 16 16

   * - run
     - processes
     - wall (s)
     - CPU (s)
   * - whole bench in Icarus, one build a case
     - 1
     - 1,581
     - 1,506
   * - whole bench on Verilator at 4de689c, its build included
     - 1
     - 240
     - 254
   * - whole bench on Verilator, its build included
     - 2
     - 137
     - 254
   * - ``make rtl-model`` alone, compile jobs
     - 2
     - 40
     - 75
   * - logic fault's copy, ``make rtl-model`` and then the bench (``failures = 10``)
     - 2
     - 42 + 46
     - 76 + 90

The budget is 300 CPU s each for the bench and for the logic fault's rerun, each with its Verilator
build. The longest case is zq_start_codes_and_offsets (20 ZQ calibrations, 31 to 35 CPU s), and a whole
training takes about 10 CPU s. The reset case costs 3 CPU s in Icarus with its own build.

Synthesis
---------

Yosys 0.69 reads the logic with ``read_slang`` and ``synth -top dq_top`` gives 20,885 generic cells, 3,308
of them flip-flops. Mapped to the kit's standard cells (``dfflibmap`` and ``abc`` on the ASAP7 7.5-track RVT
TT libraries of the installed flow) the count is 19,679, including 3,308 ``DFFASRHQNx1`` and 2,810 ``INVx1``.
This is over the plan's 15,000 cells by about a third. Both counts are from the code at the commit that made
the bench results above.

.. list-table:: Generic cells by module (each synthesised alone)
   :header-rows: 1
   :widths: 30 20 50

   * - module
     - cells
     - note
   * - regs
     - 9,374
     - 16 pins of 116 bits of codes, their write enables, the strobe walks and the read mux
   * - dq_tx
     - 121 a pin, 1,936 in all
     -
   * - strobe_scan
     - 1,688
     -
   * - zq_cal
     - 1,777
     - 2,450 while the ratios were six constant multipliers
   * - offset_cal
     - 1,214
     -
   * - train
     - 1,033
     -
   * - dq_rx
     - 849
     - one, shared; 952 a pin when every pin had its own
   * - vref_scan
     - 644
     -
   * - prbs_gen
     - 332
     - one, shared
   * - clock_select
     - 156
     -

The per-pin codes dominate: 1,936 of the flip-flops hold the 16 pins' driver codes, thresholds, trims and
strobe codes, and every one of them needs a write enable and a path to the bus. The largest cuts left are
one set of driver codes for all pins (about 770 flip-flops and their muxes, at the cost of per-pin driver
overrides) and a narrower read-back of the per-pin codes. Neither is made here, because each pin keeping its
own codes is part of the design.

``flow/estimate.sh`` maps the logic to the slow corner's libraries with the flow's ABC area script and times it
with the flow's constraints (``doc/failures/flow-logic-depth.rst``). On the pipelined logic of 0329056 it
gives 21,845 cells, 3,576 flip-flops and 1,694 of them with an asynchronous reset, against 22,919, 3,308 and
3,308 on the logic before (98effb3). The registers added for timing come to about 270 flip-flops. A
flip-flop without an asynchronous reset maps to ``DFFHQx4``, whose true output needs no inverter, so the
``INVx1`` cells fall from 3,976 to 2,725, and the flow adds no tie cell for it.
