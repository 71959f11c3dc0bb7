Lane model
==========

The lane model is a C++ shared library that stands in for the transistor lane wherever a run is too long for
ngspice: the logic's cocotb bench trains on it, the lane bench compares its eye with the transistor lane, and
it gives the peak-distortion budget and the statistical margin. It reads one JSON parameter file a corner, which
``breakoutdq/fit.py`` writes from transistor block simulations at that corner. Until those files exist, the
analytic file ``tests/cases/model_params_tt.json`` serves the tests and the logic bench. A transmit-side file, which the
blocks bench writes, has no ``slicer``, ``clock`` or ``ladder`` entry. On it the model gives the waveform at the
slicer input and answers the ZQ comparator, and refuses every call that needs the receiver.

``make model`` builds ``build/model/libbreakoutdq_model.so`` and the two IBIS-AMI libraries with g++
(``-O2 -std=c++17 -fPIC``), and ``make model-test`` runs the C++ known-answer tests and checks that the analytic
file matches its generator. ``breakoutdq/model.py`` wraps the library for Python (class ``Model``), and
``python -m breakoutdq.model FILE`` prints the figures of one parameter file.

Received waveform
-----------------

The slicer input is built from the fitted level-transition step responses. Symbol ``s[n]`` leaves the
transmitter at ``t = nT`` (``T = ui_s``), and a transition from level a to level b adds its own step, less the
level it starts from:

.. math::

   v(t) = L_{s_0} + \sum_{n \ge 1} d_{s_{n-1} s_n}(t - nT) + x_A(t) + x_B(t)

   d_{ab}(\tau) = \mathrm{step}_{ab}(\tau) - L_a \quad (0 \le \tau < \tau_{ab}), \qquad
   d_{ab}(\tau) = L_b - L_a \quad (\tau \ge \tau_{ab}), \qquad d_{ab}(\tau) = 0 \quad (\tau < 0)

Here ``L`` is ``levels_v`` and ``tau_ab`` the end of the record ``step_v[a][b]``. Past its record a step sits
exactly at its settled level, so all settled transitions telescope to the level of the last settled symbol and
only the last 40 to 50 UI are summed. The file is refused if a record does not start and end within 5 % of its
swing at its two levels. Records are sampled every ``dt_s`` and read with linear interpolation, since a UI
(83.33 ps) is not a whole number of samples.

Each neighbour adds its far-end crosstalk. The crosstalk record ``X`` is the victim's response to one neighbour
stepping from level 0 to level 3, so a neighbour's own symbols ``a[n]`` scale it by a third of each change:

.. math::

   x(t) = \frac{X_{end}\, a_0}{3} + \sum_{n \ge 1} \frac{a_n - a_{n-1}}{3} X(t - nT)

On a whole sequence (``bdq_waveform``, ``bdq_eye``) the neighbours send ``a[n] = s[(n + shift) mod P]`` with
``P = min(N, 127)``, which is exactly what the lane bench sends when ``s`` is PRBS7. In a stream
(``bdq_rx_run``) later symbols are not known yet, so a neighbour sends ``s[n + shift - 127]`` and holds level 0
before that symbol exists. On a PRBS7 stream the two rules agree from symbol 84 on.

The test knobs act on the received waveform: ``bdq_set_level_scale`` multiplies it about 0 V and
``bdq_set_threshold_shift`` adds a voltage to it. Every function that reads the waveform sees them.

Driver codes
------------

``bdq_set_tx_codes`` moves the levels through the ZQ leg tables. For each level the driver's pad node solves
``I_up(pu_k, V) = I_down(pd_k, V) + V / R_load`` with the 6-bit codes placed on bits 2 to 7 of the tables and
``R_load`` the line's DC load (``driver.load_ohm``, 50 Ohm when absent). A gain ``G`` from the pad node to the
received level is fitted by least squares over the four levels at the fitted codes, and then

.. math::

   L'_k = L_k + G \left( V_k(pu', pd') - V_k(pu, pd) \right), \qquad
   d'_{ab}(\tau) = d_{ab}(\tau) \frac{L'_b - L'_a}{L_b - L_a}

so the fitted codes give back the fitted levels exactly and the response shapes keep their form. New codes
apply to every symbol of a stream, including those already sent, so they must be written while the transmitter
idles, as the logic does.

ZQ front end
------------

Replica A drives the ZQ pad, and replica B an unloaded internal node. Both take 8-bit codes, where bit 0 is the
extra leg of weight 1/4, bit 1 the leg of weight 1/2 and bits 2 to 7 the driver's legs. The tables are linear
between their grid points, so the node balance of the summed leg currents is solved exactly on each segment.
Each node relaxes towards its balance voltage ``V*`` with the time constant ``C / G``, where ``G`` is the slope
of the net current at ``V*`` and ``C`` is ``pad_cap_f`` or ``node_cap_f``. A node with every leg off and no load
has no conductance and keeps its charge.

.. list-table:: ZQ pad load by fault (``bdq_zq_set_fault``)
   :header-rows: 1

   * - fault
     - pad
   * - 0
     - R_ZQ (``r_zq_ohm``) to VSS
   * - 1
     - shorted to VSS, always 0 V
   * - 2
     - open, so only the replica's legs drive it and it holds its charge when they are off
   * - 3
     - open with a leak of ``pad_cap_f / open_leak_s`` to ``open_rest_v``, so a floating pad decays towards
       that rest with ``open_leak_s``

Every call of ``bdq_zq_compare`` is one comparator cycle of the logic's 750 MHz clock (``zq.cycle_s`` when
given). The nodes first settle for the time since the last call under the previous codes, then for one cycle
under the new codes, and the comparator decides at the end of the cycle:

.. math::

   cmp = \left[ V_{in} + n > V_{ref}[ref\_sel] + V_{os} + \sigma_{trim}\, trim\, \Delta V_{trim} \pm h/2 \right]

``+h/2`` applies after a 0 and ``-h/2`` after a 1 (``hysteresis_v``), and ``n`` is Gaussian noise when set.
The offset is ``offsets_by_ref_v[ref_sel]`` when the file gives one for each tap, and ``offset_v`` otherwise.
``bdq_zq_set_offset`` replaces it at every tap. ``bdq_zq_cal(model, ref_sel, trim)`` ties the comparator's input
to its own reference, as ``cal = 1`` does in the cell, so the logic can trim the comparator at each tap. It is
one cycle like a comparison.

Slicers and thresholds
----------------------

Slicer ``3 i + k`` decides threshold k for interleave i, and stream symbol n belongs to interleave ``n mod 2``.
Its sampling instant and threshold are

.. math::

   t_n = nT + t_{arrival}[n \bmod 2] + t_{strobe}[code] - t_{strobe}[0] + t_{clk\to sample} + \phi + j_n

   V_{th} = V_{tap,k}(t_n) + V_{os}[slicer] + \sigma_{trim}\, trim\, \Delta V_{trim}

and the decision is ``mean(v) + n > V_th ± h/2``, where the mean is taken over the aperture at the sample step
and the slicer's hysteresis ``h`` (``slicer.hysteresis_v``, 0 when absent) favours its last decision as the ZQ
comparator's does. ``t_clk→sample`` is ``clk_to_sample_by_interleave_s[n mod 2]`` when the file gives it.
``phi`` is the phase knob, ``j_n`` Gaussian jitter (one draw a symbol, shared by its three slicers) and ``n``
Gaussian noise of ``sqrt(noise_v^2 + knob^2)`` for each decision. All random draws come from one generator
seeded by ``bdq_set_noise``. A positive trim lowers the threshold in the cell, which the files state as
``trim_sign = -1``.

Each ladder tap relaxes exponentially from where it was when its code changed towards ``taps_v[k][code]``
with ``tau_s[k]``. The taps start settled at code 0 when the model opens. The model keeps one clock:
``bdq_rx_run`` advances it by one UI a symbol, ``bdq_zq_compare`` by a comparator cycle and ``bdq_advance`` by
the time given. The data stream is taken as continuous across ``bdq_advance``, so only the settling sees the
pause.

Receiver latency
~~~~~~~~~~~~~~~~

A late sample sees the step of the symbols after its own, so the receiver works as a pipeline of fixed
latency, as a real one does. Symbol n is decided in the call that sends symbol ``n + L``, where

.. math::

   L = 2 \left\lceil \frac{1}{2} \left\lceil \frac{\max t_{arrival} + \max_{code} t_{strobe} - t_{strobe}[0]
       + \max t_{clk\to sample} + t_{aperture}/2 + \phi_{max} + j_{max}}{T} \right\rceil \right\rceil

with ``phi_max`` one UI and ``j_max`` half a UI. L is even, so a decision's position in the output keeps the
interleave of its symbol. ``bdq_rx_latency`` returns it, and on the analytic tt file it is 10 (788 ps of reach
on an 83.3 ps UI). Decision i of a call is therefore on stream symbol ``s + i - L``, where ``s`` symbols were
sent before the call, and the first L decisions of a stream read the settled level of its first symbol. To
keep every sample inside the symbols sent, ``bdq_set_phase`` refuses more than one UI either way, the jitter
draw is clipped to half a UI, and ``bdq_set_noise`` refuses more than 1/16 UI rms. The decisions then do not
depend on how the stream is cut into calls.

For speed the model keeps, for each interleave, every transition step and the crosstalk step sampled at the
symbol's own sampling offsets and averaged over the aperture, and sums one table entry per symbol of the
record. The tables are rebuilt when the strobe code, the phase or the driver levels change. With jitter the
model sums the records at each jittered instant instead.

Figures
-------

All three figures pick each eye's height and width separately, and the worst of the three is the smallest.

.. list-table::
   :header-rows: 1

   * - function
     - definition
   * - ``bdq_eye``
     - The waveform on the given symbols, folded at every quarter sample after each symbol boundary. Eye k opens
       between the lowest level-(k+1) sample and the highest level-k sample. The phase where the worst eye opens
       most finds the cursor, and each eye's height is its largest opening within half a UI of it. Its width is
       the run of phases around that point where every sample clears the eye's vertical middle, with the edges
       interpolated, at most 1 UI. This matches the lane's ``measure.eye`` with its origin on the crossings.
   * - ``bdq_peak_distortion``
     - The worst case over every symbol sequence, found exactly by dynamic programming on the symbol, since
       each term of the sum depends on one symbol and the one before. Each neighbour takes its own worst
       sequence. Heights and widths then follow as for ``bdq_eye``.
   * - ``bdq_margin``
     - The statistical eye with independent, equally likely symbols. At each phase the density of the received
       value comes from the same dynamic programming with probabilities, and the Gaussian noise turns it into the
       chance of each threshold's wrong side. The error rate of eye k is
       ``1/4 sum_c P(wrong side | cursor level c)``, and the Gaussian jitter is convolved along the phase. The
       contour is where that rate is at most the target. An eye's height is its longest run of passing
       thresholds at its best phase, its threshold is the middle of that run, and its timing margin is the run
       of passing phases at that threshold, in UI. The function returns the smallest margin and the smallest
       height of the three eyes.

The statistical density is kept on a grid of 0.05 mV, or an eighth of the noise when that is coarser (at most
0.25 mV). Every term is rounded to its nearest bin, and a term below a hundredth of a bin for every pair of
symbols only forgets the symbol. The error rate uses exact Gaussian tails, so a rate of 1e-12 is resolved.
Note that the margin is an estimate with the noise and jitter it is given, never a measured error rate.

On the analytic tt file, ``python -m breakoutdq.model tests/cases/model_params_tt.json`` gave the figures below.
They come from the model with analytic parameters, not from transistors, and only show that the figures run
and are in proportion.

.. list-table:: Model figures on the analytic tt file
   :header-rows: 1

   * - figure
     - eye 0
     - eye 1
     - eye 2
   * - PRBS7 eye height, 127 symbols (mV)
     - 81.18
     - 81.60
     - 85.85
   * - PRBS7 eye width (UI)
     - 0.430
     - 0.550
     - 0.464
   * - peak-distortion height (mV)
     - 78.30
     - 78.79
     - 82.16
   * - peak-distortion width (UI)
     - 0.397
     - 0.501
     - 0.425
   * - timing margin at 1e-12, 1.5 mV and 1 ps rms (UI, worst eye)
     - 0.261
     -
     -
   * - contour height at 1e-12, same noise and jitter (mV, worst eye)
     - 54.75
     -
     -

The model's part of that command took 0.6 to 0.7 CPU seconds.

Parameters
----------

Times are in seconds and voltages in volts, and every waveform is sampled every ``dt_s``. Keys not listed are
ignored, so a file can carry its own notes (the analytic file names its generator in its first key).

.. list-table:: Parameter file
   :header-rows: 1

   * - key
     - meaning
     - comes from
     - analytic tt file
   * - ``corner``
     - name, vdd, temp
     - the corner of the runs
     - tt, 0.7 V, 25 °C
   * - ``ui_s``, ``dt_s``
     - symbol time, sample step
     - fixed
     - 1/12 GHz, 1 ps
   * - ``t0_note``
     - where t = 0 sits for the step records
     - fit
     - driver input edge
   * - ``driver.pu``, ``driver.pd``
     - codes of the step runs
     - the trained codes of the corner
     - by search on the leg tables
   * - ``levels_v``, ``step_v``
     - settled RX-pad levels and the 12 level-transition steps, at least 40 UI
     - transistor driver and pads into the channel
     - two poles (pads 5 ps, trace for 3.5 dB at 6 GHz), 500 ps flight, rises 3 % faster than falls
   * - ``crosstalk.step_v``, ``shifts``
     - victim's response to one neighbour stepping 0 to 3, neighbours' PRBS7 shifts
     - channel with neighbours driven as in the lane
     - derivative of the through response, -35 dB at 6 GHz, 0.5 V aggressor step; 43, 86
   * - ``zq.volts``, ``up_on``, ``up_off``, ``down_on``, ``down_off``
     - leg currents of the 8 replica bits against node voltage
     - zq block, one DC sweep of replica A's pad
     - series resistor and triode switch a leg, 2 nA leakage a unit leg
   * - ``zq.r_zq_ohm``, ``pad_cap_f``, ``node_cap_f``
     - ZQ resistor, capacitance of the pad and of replica B's node
     - bench part, an AC point on the zq block
     - 50 Ohm, 250 fF, 60 fF
   * - ``zq.open_rest_v``, ``open_leak_s``
     - where an open pad rests, and its time to cover 1 - 1/e of the way there from VDD
     - zq block, the off legs' balance and a transient of the floating pad
     - absent (0 V), 50 ns
   * - ``zq.refs_v``, ``offsets_by_ref_v``, ``offset_v``, ``trim_step_v``, ``trim_sign``, ``hysteresis_v``
     - comparator taps, its offset at each tap and their mean, trim step and sign, memory
     - zq block, bisections of the first decision on the pad input
     - VDD/6, VDD/3, VDD/2; absent; 0; 1.6 mV; -1; 1 mV
   * - ``slicer.offset_v``, ``trim_step_v``, ``trim_sign``
     - offsets before trim, trim step and direction
     - mismatch bench, slicer offset bench
     - 0; 1.6 mV; -1
   * - ``slicer.clk_to_sample_s``, ``aperture_s``, ``noise_v``
     - from the slicer clock's 50 % crossing to the sampling instant, aperture, input noise
     - slicer timing bench, clocked by clk_buf
     - 8 ps, 8 ps, 0
   * - ``clock.arrival_s``
     - ck_s and ckb_s rising at strobe code 0, from the TX-pad boundary of the symbol they sample
     - the whole forwarded-clock chain with lane loads
     - flight plus 30 ps and 31.5 ps
   * - ``clock.strobe_delay_s``
     - strobe_dly delay at each of 64 codes, code 0 at 0
     - strobe sweep
     - 1.9 ps a code
   * - ``ladder.taps_v``, ``tau_s``
     - each tap's threshold at each code, settling time constant
     - reference ladder bench
     - 1 mV + code/64 x VDD/2; 25 ns for every tap

Optional keys have defaults: ``driver.load_ohm`` (50 Ohm), ``zq.cycle_s`` (1/750 MHz), ``zq.offsets_by_ref_v``
(``offset_v`` at every tap), ``slicer.clk_to_sample_by_interleave_s`` (``clk_to_sample_s`` for both) and
``slicer.hysteresis_v`` (0) and ``zq.open_rest_v`` (0 V, the voltage an open ZQ pad decays to). The fit
writes both ZQ keys, since a misspelt optional key loads without complaint and leaves its default (failure note
"ZQ entry under keys the model does not read"). The level keys (``levels_v``, ``step_v``, ``t0_note``) are read
at the top level, or under ``driver`` if a file puts them there, but never from both.

C interface
-----------

The header is ``model/include/breakoutdq_model.h``. Every function returns 0 or a count on success and a negative
value on error, with the reason in ``bdq_error()``. The wrapper raises ``ModelError`` with that reason.

.. list-table::
   :header-rows: 1

   * - function
     - does
   * - ``bdq_open``, ``bdq_close``, ``bdq_error``
     - reads and checks a parameter file (NULL and a message naming the key on any fault), frees, last error
   * - ``bdq_set_tx_codes``
     - 6-bit codes for the four levels
   * - ``bdq_waveform``
     - slicer-input voltage every ``dt_s`` from the boundary of symbol 0, returns the samples written
   * - ``bdq_zq_compare``, ``bdq_zq_cal``
     - one comparator cycle on replica A's pad (in_sel 0) or replica B's node (1), or on its own reference
   * - ``bdq_zq_set_fault``, ``bdq_zq_set_offset``
     - faults 0 to 3, comparator offset
   * - ``bdq_slicer_cal``
     - one slicer's decision with its input on its own reference, with noise if set; does not move the clock
   * - ``bdq_rx_set``, ``bdq_rx_run``, ``bdq_rx_latency``, ``bdq_advance``
     - strobe, threshold codes and trims; decisions on more symbols (``thermo[3 i + k]``, L symbols behind);
       the latency L; time with no symbols
   * - ``bdq_set_phase``, ``bdq_set_level_scale``, ``bdq_set_threshold_shift``, ``bdq_set_noise``
     - test knobs
   * - ``bdq_eye``, ``bdq_peak_distortion``, ``bdq_margin``
     - the figures above

Trims are signed integers from -31 to 31 here. The cells take them as sign and magnitude (t5 the sign).

IBIS-AMI
--------

``build/model/libbreakoutdq_ami_tx.so`` and ``libbreakoutdq_ami_rx.so`` export ``AMI_Init``, ``AMI_GetWave`` and
``AMI_Close`` with the standard signatures. Both are a pass-through for now. ``AMI_Init`` checks the parameter
tree and returns 0 with a message when it is malformed, leaves the impulse response unchanged and lists the
parameters it read and did not use. ``AMI_GetWave`` leaves the waveform unchanged and returns no clock times.
They do not call the lane model yet.

What the model leaves out
-------------------------

* A transition's response depends on its two levels only, not on the symbols before them.
* Supply noise, simultaneous switching and the duty-cycle error of the slicer clocks beyond the two arrival
  times.
* The first clock periods after a strobe code change, and divider slips. A new strobe code acts at once.
* A ladder time constant that changes with the code, and slicer kickback on the taps.
* Slicer metastability. Slicer memory enters only as the hysteresis of the last decision.
* Jitter other than the Gaussian draw of the phase knob, and noise other than Gaussian.
* Neighbours other than PRBS7 copies of the victim at their shifts.
* Equalisation and clock recovery in the AMI models.

Tests and cost
--------------

``model/tests/test_model.cpp`` holds known-answer cases: a linear response against a hand-summed waveform with
crosstalk (to 1e-12 V), a single pole of 2 samples in a 10-sample UI whose eyes must be ``0.1 (1 - 4 e^-5)`` V in
the sequence eye and the peak-distortion eye, ramp edges whose eye widths must be ``T - R/2`` and ``T - 2R/3``,
noise-only eyes that must lose ``2 x 6.835`` sigma at 1e-12 with the worst eye first and last, the width lost to
1 ps of jitter on sharp edges, the ZQ node balance against hand-solved resistor dividers, the comparator at plus
and minus its offset with trim and hysteresis, the ZQ faults and an open pad's decay towards its rest, the
ladder after 1 and 5 tau, the sampling instant to 1 ps, the receiver latency, a stream cut into calls of 1 to
13 symbols at the latest strobe code and one UI of phase against the same stream in one call, the tables
against the summed records at five strobe codes (18,000 decisions each, which must all agree), and wrong,
missing and garbled parameter files. ``tests/test_model.py`` checks the wrapper on the
analytic file against independent sums in numpy, the lane's eye measurement and the leg tables, and runs the
logic's loops (offset trims, strobe scan, a threshold scan) on it. It also cuts a PRBS7 stream into words
of 8 and into uneven calls at strobe codes 9, 33 and 63, the last at plus and minus one UI of phase, and
requires the decisions of one call.

Before the tables, ``bdq_rx_run`` spent 59,000 instructions a symbol (callgrind, 8,000 random symbols in words
of 8 on the analytic file), two thirds of them interpolating the step and crosstalk records at each of the
nine aperture points. It now spends 3,000. Through the Python wrapper in words of 8 a symbol costs 4.6 us
instead of 25 us, most of it the ctypes call.

.. list-table:: CPU time (user seconds, this machine)
   :header-rows: 1

   * - step
     - s
   * - ``make model`` (three libraries)
     - 12.0
   * - C++ tests (135 checks, binary only)
     - 1.8
   * - analytic file check (``make_model_params.py --check``)
     - 3.5
   * - ``pytest tests/test_model.py`` (41 tests)
     - 10.0
   * - ``bdq_margin`` on the analytic file, 1.5 mV and 1 ps
     - 0.5

Circuit fault
-------------

The model's eye is only as good as the block runs it is fitted from, so the sign-off plants a slip in a cell and
expects row ``model_eye_height`` (at least 25 mV at ss) to fail. ``tests/faults/rx_term_lost_zero.patch`` drops
a zero from the receiver's termination in ``cells/rx_term.sp``, which then reads 5 Ohm where 50 Ohm was meant.
The ZQ calibration and the level figures into 50 Ohm never see rx_term, so they come out as before. The fit's
driver run does see it: the far end of the line is close to a short, the received levels fall to about a fifth,
and the fitted step responses carry that into the model. The reflected wave also comes back to the TX pad inverted,
which falls below ground on every falling step of that run, as far as -250 mV on the 3-to-0 step.

The blocks bench fits only the transmit side and runs the logic's ZQ alone, so the fault reaches the figure
through the fits and nothing in the bench waits on the receiver's training. We ran ``benches/pin.py blocks
--corner ss`` once on commit 94e8a76 and once on a copy of it with the patch applied, one ngspice thread each.
The received levels come from the fit's transistor driver run, the eye heights from the model fitted to those
runs, at the codes that the logic's ZQ found on the model.

.. list-table:: Blocks bench at ss, clean and with the termination fault
   :header-rows: 1

   * - figure
     - clean
     - fault
   * - the logic's ZQ codes, pull-up and pull-down by level 0..3
     - 0 17 33 49, 49 34 15 0
     - the same
   * - model eye heights, eye 0..2 (mV, model)
     - 52.7, 53.8, 53.7
     - 0.5, 6.0, 4.2
   * - ``model_eye_height_mv`` (model)
     - 52.74
     - 0.54
   * - ``blocks_bench_cpu_s``
     - 390
     - 395

The eye is measured with the best threshold of each eye, since no threshold is trained here. An earlier run of
the bench, which still trained the receiver, stopped the joint strobe and threshold search with ``no_eye`` under
the fault and printed 0.79 mV (commit 7a24571).
