Training chain
==============

The pin's codes are found the way the chip finds them: the logic trains on what it can see, which is the ZQ
comparator's and the slicers' decisions. In the benches the logic runs on Verilator against the lane model, and
the model takes its parameters from transistor runs of the blocks at the same corner. At each corner the lane
bench (``benches/pin.py lane``) does the following:

#. It runs the block simulations of ``breakoutdq/fit.py`` and writes the model's parameter file,
   ``params.json``, in the run folder.
#. It runs the logic's training on the model (``benches/train.py --params params.json --out trained.json``),
   which returns every code: driver pull-up and pull-down per level, the three threshold codes, the six trims
   and the strobe code.
#. It loads the driver codes into the transistor driver and prints ``rlm`` and ``rout_level0..3``, and prints
   the strobe line's step and range from its walk over every code.
#. It prints the model's eye height on the lane's symbols (40 to 166, before the lane has run) and its
   statistical margin.
#. It runs the whole transistor lane at that corner with the same codes, and holds the model against it: the
   model's waveform on the lane's symbols goes through the same eye measurement as the transistor lane's slicer
   input, over the symbols that the lane compared. It also prints the trained decision instant against the
   middle of the transistor eye.

The blocks bench (``benches/pin.py blocks``, at ss) runs only the transmit side of this chain: the zq block,
the driver and crosstalk fits, the logic's ZQ alone on that model (``train.py --zq-only``, no pin enabled) and
the model's eye on the codes it finds, with the best threshold of each eye. Its parameter file has no slicer,
clock or ladder, and the model refuses any receiver call on it. A fault in the receiver's cells therefore reaches
the figure through the fits and cannot stop the bench in a receiver training stage first.

The training runs on the logic's Verilator build (``make rtl-model``, described under Bench in Pin logic),
which ``train.py`` makes first when it is missing or older than a source. On
``tests/cases/model_params_tt.json`` (the model's analytic tt file) one run of ``train.py`` took 94.7 CPU s in
Icarus at commit 7811ed2, its Icarus build included, and 10.2 CPU s on Verilator 5.046 at 4de689c, after a build
of 75 CPU s that every training and the logic's bench share. Both gave the same driver codes, thresholds, trims, strobe code, ZQ trims, status, stage trace and cycle
count (18,734 word cycles). These are model runs on an otherwise busy machine.

Nothing in the chain reads a simulated voltage to pick a code. The fit reads voltages to make the model, and the
model answers the logic only with decisions.

Block runs
----------

The fit adds five runs to the blocks bench, and reuses three that the bench makes anyway: the zq block's runs
(``fit.zq_front_end``), the strobe sweep and the ladder's DC sweep.

.. list-table:: Block runs of the fit
   :header-rows: 1

   * - Run
     - What it simulates
     - Gives
   * - ``driver``
     - MSB and LSB from kit inverters fed through 50 Ohm (15 ps edges), every code bit from its own kit inverter,
       tx_driver, pads, the board channel with quiet neighbours, pad_esd, rx_term and the six slicers' input
       load. The symbols walk 0 1 0 2 0 3 1 2 1 3 2 3 0, which holds every level change once, 42 UI a level.
     - ``driver.levels_v``, ``driver.step_v``, ``driver.tail``, the TX and RX delays
   * - ``crosstalk``
     - Both neighbours stepping from level 0 to 3 through 50 Ohm, the victim terminated at both ends
     - ``crosstalk.step_v`` (half the victim's response)
   * - ``slicers``
     - Six slicers on clk_buf with both dividers, as in the lane. On CKB two inputs ramp up and down across
       vdd/6 and vdd/2 at trim 0 and one ramps down across vdd/3 at trim -16. On CK three see a step of 7 to
       10 mV from kit inverters that moves 0.9 ps later against the clock every cycle.
     - offsets, hysteresis, trim step and sign, clock-to-sample delay, aperture
   * - ``ladder``
     - The ladder with its code bits from kit inverters at codes 12, 36 and 52, an AC current into each tap
     - ``ladder.tau_s``
   * - ``clock``
     - The forwarded clock through the board, pads, clk_rx, strobe_dly at code 0 and clk_buf, loaded by the six
       slicers and both dividers (``blocks.clock_arrival``)
     - ``clock.arrival_s``

Time origin
-----------

Every time in the file counts from the symbol boundary at the TX pad. For the driver's responses that boundary
is the bench's input edge plus the mean time from the edge to the middle of the two levels at the TX pad (84 ps
at tt, 12 edges). The same boundary times the neighbours and the forwarded clock in the lane, so
``clock.arrival_s`` counts from it too. The arrival is given modulo one clock period (2 UI) such that the
sample at strobe code 0 falls from one UI before to one UI after the start of its symbol at the RX pad. CK
samples the even symbols and CKB the odd ones.

How each figure is read
-----------------------

The board's skin loss gives every step a slow tail, so a level held for 42 UI is still about 2 mV a level step
from where it settles. A slice of the walk after a change therefore carries the tails of the changes before it,
and in a PRBS stream those offsets add up over every change within a record (see the failure note "Walk
responses carry the board's slow tail"). The fit takes the tail out before it cuts the responses.

The tail of a step of 1 V is taken as ``scale * (t / UI) ** -power``. The settled levels and the scale are fitted
by least squares to the RX pad from 20 UI after each change to the next one, over all twelve holds, and the power
is the best on a grid of 0.01 from 0.2 to 1.5. The fit is done once per level step and then again per volt with
the levels it found. The run fails when the residual exceeds 0.5 mV rms or the power sits at the end of the
grid. ``levels_v`` are the fitted settled levels, and ``driver.tail`` holds the scale, the power and the residual.

Each response ``step_v[a][b]`` starts at the boundary of the change from level a to b, on the 1 ps grid. Its
first 40 UI are the walk less the fitted tails of the earlier changes, so it starts at level a. From there to
120 UI it goes on with its own fitted tail, joined without a step. The run fails when a response is still more
than 5 % of its step from its new level in its last 4 UI.

.. list-table:: Tail fit of the driver run (transistor schematic, ZQ codes)
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - ``scale``, ``power``
     - -0.205, 0.66
     - -0.192, 0.68
   * - residual (mV rms)
     - 0.086
     - 0.110
   * - settled levels (mV)
     - 0.09, 115.84, 231.33, 348.11
     - 0.48, 118.03, 236.22, 353.57
   * - held levels, last 4 UI of each hold (mV)
     - 1.77, 115.57, 229.10, 343.83
     - 2.03, 117.84, 234.26, 349.79
   * - largest start of a response from level a (mV), tail-free against raw slice
     - 0.11, 1.85
     - 0.10, 1.66

The driver run holds each level for 42 UI, so the solver may take steps of up to 20 ps while it holds. A
source that drives nothing places a breakpoint every 8 ps from 10 ps before each input edge to 150 ps after it,
and from 500 to 820 ps after it, where the edge reaches the RX pad and rings. Without them the edges came out up
to 17 mV off (see the failure note "Driver responses blurred by long time steps").

A slicer's threshold is the input at which its decisions turn, found as the cut with the fewest decisions on the
wrong side. The ramps move 1 mV a cycle at trim 0 and 1.1 mV at trim -16, and the first eight cycles after
power-up are skipped. The offset is the mean of the thresholds on the way up and down, less the reference, and
the hysteresis their difference. The trim step is the threshold at trim -16 less the reference and the offset
there, divided by 16. A positive trim lowers the threshold, which the file gives as ``trim_sign = -1``. The
offset at any other voltage is interpolated between vdd/6 and vdd/2.

For the sampling instant, the three stepped slicers start 5.6, 4 and 2.4 mV below their threshold, so that
even the 7.5 mV step of the weakest inverters (ss) crosses it. The share of the step below the threshold is then
recomputed from the step chain's own swing and the offset, and a straight line through the three turning
instants against the shares gives the instant at half the step (``clk_to_sample_s``) and the time from 90 to
10 % (``aperture_s``). The instants count from the 50 % crossing of ck_s to that of the step. CKB's slicers take
the same delay, since the cell and the buffer's output stage are the same.

``ladder.tau_s`` is -Im(Z) / (w Re(Z)) of each tap's impedance at 1 MHz, which is the time constant of a single
pole. The codes sit in the middle of a sub-string, where a tap's source resistance is highest, so the figure is
the slowest of its segment (see the failure note "Ladder code step stops the solver at ff").

ZQ
--

The "zq" entry comes from the zq cell's own runs (``zq_block.model_entry``, described in ``doc/cells/zq.rst``),
and the ZQ sequence that sets the codes of the driver runs walks replica A's leg tables from the same runs.

Model against a transistor run
------------------------------

To hold the model against the transistors without the receiver, the TX pre-run of the lane bench
(``blocks.tx_prerun``: the TX pin, the board with both neighbours driven, the RX pad and termination, 80 PRBS7
symbols) ran at the ZQ codes, and the model's waveform (``bdq_waveform``) was taken on the same symbols from
parameters fitted at the same corner. Both go through ``lane.slicer_eye`` over symbols 24 to 64, with the
thresholds at the eyes' vertical middles.

.. list-table:: Model against the TX pre-run (transistor schematic) on the same symbols
   :header-rows: 1

   * - Corner and responses
     - heights (mV)
     - widths (UI)
     - worst height, worst width
   * - tt, transistors
     - 63.1, 58.2, 61.9
     - 0.545, 0.674, 0.524
     -
   * - tt, model, responses sliced from the walk
     - 61.9, 50.9, 48.0
     - 0.611, 0.593, 0.425
     - -17.5 %, -0.099 UI
   * - tt, model, tail fit (``pin.py blocks --corner tt`` parameters)
     - 66.2, 56.2, 62.7
     - 0.614, 0.629, 0.506
     - -3.4 %, -0.018 UI
   * - ss, transistors
     - 63.8, 50.9, 52.1
     - 0.557, 0.599, 0.458
     -
   * - ss, model, responses sliced from the walk
     - 61.9, 47.5, 46.7
     - 0.545, 0.542, 0.416
     - -8.2 %, -0.042 UI
   * - ss, model, tail fit (driver and crosstalk runs alone)
     - 62.5, 52.2, 58.4
     - 0.569, 0.563, 0.488
     - +2.6 %, +0.030 UI

The worst eyes now agree within 4 %, but single eyes still differ by up to 12 % (level 2-3 at ss) and 0.07 UI
(level 0-1 at tt), and the waveforms differ by 5.4 mV rms at tt and 7.0 mV at ss. The pre-run holds level 0
before symbol 0 where the model holds the level of symbol 0. With that first step added to the model the
difference falls to 3.7 mV rms at ss but stays at 5.1 mV rms at tt, and the worst eyes come to -4.8 % and
-0.024 UI at tt and +1.3 % and +0.024 UI at ss. The rest is not isolated. The pre-runs took 260 CPU s at tt and
219 CPU s at ss, and the ss driver run 169 CPU s.

Results
-------

After the tail fit the blocks bench ran at tt only, on the driver that takes its code bits on gates only. The
training finished on the model there, where it had stopped with ``no_eye`` before.

.. list-table:: Blocks bench at tt with the tail fit (transistor schematic, then the model)
   :header-rows: 1

   * - Figure
     - Value
   * - ``driver.levels_v`` (mV)
     - 0.09, 115.84, 231.33, 348.11
   * - ``driver.tx_delay_s``, ``driver.rx_delay_s`` (ps)
     - 71.7, 515.8
   * - ``clock.arrival_s`` (ps)
     - 467.7, 469.2
   * - logic's codes: PU, PD
     - 0, 14, 27, 40 and 41, 28, 13, 0
   * - logic's threshold codes, trims, strobe code
     - 14, 31, 48; all 0; 2
   * - ``rlm``
     - 0.981
   * - ``rout_level0..3_ohm``
     - 48.7, 49.1, 52.0, 51.1
   * - model eye heights, levels 0-1, 1-2, 2-3 (mV)
     - 58.2, 55.1, 53.7
   * - ``margin_1e12_ui`` (an estimate, 1.5 mV rms noise and 1 ps rms jitter)
     - 0.131
   * - CPU s: driver, slicers, clock, padcap, ladder, crosstalk
     - 182, 85, 44, 8, 0.3, 0.3
   * - CPU s: training in Icarus, blocks bench in all
     - 48, 724

The lane bench at tt (``pin.py lane --corner tt``) on the same codes ran its lane simulation and then stopped in
``run_lane`` on an undefined ``vdd`` before its figures. The lane's waveform was then read with the bench's own
``lane.analyse`` and ``model_eye`` at vdd = 0.7 V, with the default ``tx_delay`` of ``lane.Timing``, which only
places the eye search's first guess.

.. list-table:: Lane at tt, transistor lane against the model on the same symbols
   :header-rows: 1

   * - Figure
     - Value
   * - ``prbs_errors`` / ``prbs_bits``
     - 0 / 254
   * - transistor eye heights (mV), widths (UI)
     - 58.8, 54.6, 56.7 and 0.497, 0.560, 0.512
   * - model eye heights (mV), widths (UI)
     - 58.2, 55.1, 53.7 and 0.530, 0.557, 0.494
   * - worst height, worst width (model against lane)
     - -1.7 %, -0.003 UI

The 120 UI responses triple the cost of a model sample (``bdq_waveform`` on 84 symbols took 0.07 CPU s with
40 UI responses and 0.19 CPU s with 120 UI).

The tables below predate the tail fit. They come from ``benches/pin.py blocks --corner tt``, ``ss`` and ``ff``
(transistor schematic, kit models) on cells whose driver still took its code bits on the sources of its select
gates. With a
kit inverter on every code bit that driver closes the top eye (see the failure note "Code bits from kit inverters
close the top eye"). At tt and ff the logic's joint scan of strobe and thresholds found no passing eye on the
model and stopped with ``no_eye``. Its ZQ stage had finished, so the driver rows use the logic's codes at every
corner. At ss the training finished.

.. list-table:: Parameters fitted
   :header-rows: 1

   * - Key
     - tt
     - ss
     - ff
   * - ``driver.pu`` (ZQ sequence on the driver copy)
     - 0, 14, 27, 40
     - 0, 17, 33, 49
     - 0, 11, 22, 33
   * - ``driver.pd``
     - 41, 29, 14, 0
     - 48, 33, 16, 0
     - 34, 22, 11, 0
   * - ``driver.levels_v`` (mV)
     - 1.8, 115.6, 229.1, 343.8
     - 2.0, 117.8, 234.3, 349.8
     - 1.8, 110.7, 220.8, 330.3
   * - ``driver.tx_delay_s``, ``driver.rx_delay_s`` (ps)
     - 84.0, 517.3
     - 102.1, 515.7
     - 69.1, 517.4
   * - ``crosstalk.step_v``, largest value (mV)
     - 4.06
     - 3.89
     - 4.15
   * - ``zq.pad_cap_f``, ``node_cap_f`` (fF)
     - 266, 66
     - 295, 65
     - 237, 67
   * - ``zq.open_leak_s`` (ns)
     - 42.8
     - 1.9
     - 245
   * - ``zq.offsets_by_ref_v`` (mV)
     - +0.49, -0.01, -0.51
     - -0.01, -0.26, -0.50
     - +0.99, +0.49, -0.01
   * - ``slicer.trim_step_v`` (mV), ``trim_sign``
     - 1.79, -1
     - 1.80, -1
     - 1.84, -1
   * - ``slicer.clk_to_sample_s``, ``aperture_s`` (ps)
     - 6.1, 9.1
     - 7.9, 11.6
     - 4.7, 5.4
   * - ``slicer.hysteresis_v`` (mV)
     - 0
     - 0
     - 0.17
   * - ``clock.arrival_s`` (ps)
     - 467.8, 469.0
     - 506.5, 509.0
     - 443.4, 444.0
   * - ``clock.strobe_delay_s``, last code (ps)
     - 108.3
     - 128.2
     - 98.8
   * - ``ladder.tau_s`` (ns)
     - 17.5, 18.2, 18.7
     - 23.4, 24.8, 25.8
     - 12.6, 13.0, 13.3

The tt and ss runs took the ladder's time constants from a transient of a code step (17.3, 18.1, 18.8 ns and
23.2, 24.6, 25.9 ns). The values above are those of the AC point that replaced it, run alone. The offsets and
the hysteresis sit within the ramp's 1 mV resolution of zero, where a slightly negative hysteresis is written as
0. The trim step agrees with the cell's design of about 50 mV over 31 steps.

.. list-table:: Blocks bench
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - training on the model
     - stopped, ``no_eye``
     - finished
     - stopped, ``no_eye``
   * - logic's driver codes, PU
     - 0, 14, 27, 40
     - 0, 17, 33, 49
     - 0, 11, 22, 33
   * - logic's driver codes, PD
     - 41, 29, 13, 0
     - 49, 33, 16, 0
     - 34, 22, 11, 0
   * - logic's threshold codes, trims, strobe code
     - none
     - 14, 31, 51; all 0; 22
     - none
   * - ``rlm``
     - 0.981
     - 0.999
     - 0.995
   * - ``rout_level0..3_ohm``
     - 48.7, 47.9, 52.0, 51.1
     - 48.8, 50.8, 52.9, 51.9
     - 49.3, 51.8, 51.9, 51.0
   * - model eye heights, levels 0-1, 1-2, 2-3 (mV)
     - 32.0, 50.9, 19.2
     - 39.0, 44.5, 39.4
     - 36.3, 47.4, 28.9
   * - ``model_eye_height_mv``
     - 19.2
     - 39.0
     - 28.9
   * - ``margin_1e12_ui`` (an estimate, 1.5 mV rms noise and 1 ps rms jitter)
     - 0
     - 0
     - 0

The lane bench ran at ss (``benches/pin.py lane --corner ss``) with the codes that the logic found there. The
TX-pad boundary that times its neighbours and clock was already taken at the crossings (failure note "Lane clock
launched off the model's boundary").

.. list-table:: Lane bench at ss, transistor lane against the model on the same symbols
   :header-rows: 1

   * - Figure
     - Value
   * - ``prbs_errors`` / ``prbs_bits`` (127 symbols after 40 of settling)
     - 0 / 254
   * - ``eye_height_mv``, ``eye_width_ui`` (transistors)
     - 50.6, 0.392
   * - decision instant from the eye's centre, CK then CKB, thresholds 0..2 (ps)
     - -3.8, -3.3, -2.1, -2.2, -1.7, -0.4
   * - model eye heights (mV) and widths (UI)
     - 39.0, 44.5, 39.4 and 0.347, 0.482, 0.275
   * - ``model_eye_error_pct`` (model low)
     - 23.0
   * - ``model_width_error_ui`` (model narrow)
     - 0.117
   * - ``lane_cpu_s``, lane bench in all (CPU s)
     - 972, 1613

The model's eye comes out low and narrow by about as much as the added-up responses did against a transistor
PRBS run (failure note "Added-up responses close the eye by a quarter"). That shortfall was the board's tail in
the walk's responses (failure note "Walk responses carry the board's slow tail"), and this lane run predates the
fix. Training on that pessimistic model still put every decision within
3.8 ps of the eye's centre, against a budget of 3 ps.

At tt the logic's ZQ puts PD2 one code below the ZQ sequence on the driver copy (13 against 14), which raises
level 2 by 2.9 mV and takes the RLM from 0.995 to 0.981.


Lane runs at three corners
~~~~~~~~~~~~~~~~~~~~~~~~~~

With the tail fit, the zq cell's entry and every receiver code bit on a kit inverter, the lane bench ran at tt,
ss and ff (``benches/pin.py lane --corner tt|ss|ff`` on the cells and benches of commit 921b436). The model's
rows come from the C++ model on the same 127 symbols, the others from the transistor lane.

.. list-table:: Model against the transistor lane, same symbols and codes
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - lane eye heights, levels 0-1, 1-2, 2-3 (mV)
     - 57.9, 53.8, 59.3
     - 56.3, 56.8, 50.2
     - 55.6, 50.3, 58.2
   * - model eye heights (mV)
     - 57.0, 53.9, 56.2
     - 52.8, 53.8, 53.7
     - 57.9, 54.2, 56.3
   * - model eye widths (UI)
     - 0.530, 0.575, 0.494
     - 0.515, 0.509, 0.491
     - 0.545, 0.581, 0.482
   * - lane eye widths (UI)
     - 0.497, 0.554, 0.512
     - 0.554, 0.518, 0.428
     - 0.512, 0.545, 0.497
   * - ``model_eye_error_pct``
     - 0.2
     - 5.1
     - 7.6
   * - ``model_width_error_ui``
     - 0.003
     - 0.063
     - 0.015
   * - ``decision_error_ps``
     - 3.60
     - 1.99
     - 4.80
   * - ``margin_1e12_ui`` (an estimate, 1.5 mV rms noise and 1 ps rms jitter)
     - 0.155
     - 0.091
     - 0.194

The height now agrees within 8 % at every corner. The width misses at ss only, on the top eye, where the lane's
is 0.428 UI and the model's 0.491 UI. Three attempts on it are recorded in the failure notes "Walk responses
carry the board's slow tail" and "Walk crossings off the lane's transmit path", and ``model_width`` stays on the
pending list with them.

Cost
----

.. list-table:: CPU seconds of the fit's runs (machine shared with other runs)
   :header-rows: 1

   * - Run
     - tt
     - ss
     - ff
   * - ``driver``
     - 127
     - 107
     - 122
   * - ``slicers``
     - 98
     - 85
     - 73
   * - ``clock``
     - 49
     - 42
     - 46
   * - ``ladder`` (transient at tt and ss, AC point at ff)
     - 7
     - 8
     - 0.5
   * - ``padcap``
     - 0.6
     - 9.5
     - 1.1
   * - ``crosstalk``
     - 0.3
     - 0.3
     - 0.3
   * - the fit in all
     - 282
     - 252
     - 242
   * - training in Icarus
     - 35
     - 93
     - 30
   * - blocks bench in all
     - 500
     - 496
     - 442

The blocks bench ran at 156 CPU s at tt before the fit, against a plan of 200. Most of the driver run's cost is
its 48 code inverters: with the code bits on the rails the same run took 42 CPU s.
