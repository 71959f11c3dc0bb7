Training chain
==============

The pin's codes are found the way the chip finds them: the logic trains on what it can see, which is the ZQ
comparator's and the slicers' decisions. In the benches the logic runs in Icarus against the lane model, and the
model takes its parameters from transistor runs of the blocks at the same corner. At each corner the blocks bench
(``benches/pin.py blocks``) does the following:

#. It runs the block simulations of ``breakoutdq/fit.py`` and writes the model's parameter file,
   ``params.json``, in the run folder.
#. It runs the logic's training on the model (``benches/train.py --params params.json --out trained.json``),
   which returns every code: driver pull-up and pull-down per level, the three threshold codes, the six trims
   and the strobe code.
#. It loads the driver codes into the transistor driver and prints ``rlm`` and ``rout_level0..3``.
#. It prints the model's eye height on the lane's symbols and its statistical margin.

The lane bench (``pin.py lane``) goes on to the whole transistor lane at that corner with the same codes, and
holds the model against it: the model's waveform on the lane's symbols goes through the same eye measurement as
the transistor lane's slicer input. It also prints the trained decision instant against the middle of the
transistor eye.

Nothing in the chain reads a simulated voltage to pick a code. The fit reads voltages to make the model, and the
model answers the logic only with decisions.

Block runs
----------

The fit adds six runs to the blocks bench, and reuses three that the bench makes anyway: the leg sweep of the
driver copy (``zq.leg_currents``), the strobe sweep and the ladder's DC sweep.

.. list-table:: Block runs of the fit
   :header-rows: 1

   * - Run
     - What it simulates
     - Gives
   * - ``driver``
     - MSB and LSB from kit inverters fed through 50 Ohm (15 ps edges), every code bit from its own kit inverter,
       tx_driver, pads, the board channel with quiet neighbours, pad_esd, rx_term and the six slicers' input
       load. The symbols walk 0 1 0 2 0 3 1 2 1 3 2 3 0, which holds every level change once, 42 UI a level.
     - ``driver.levels_v``, ``driver.step_v``, the TX and RX delays
   * - ``crosstalk``
     - Both neighbours stepping from level 0 to 3 through 50 Ohm, the victim terminated at both ends
     - ``crosstalk.step_v`` (half the victim's response)
   * - ``padcap``
     - Two driver copies with every leg off, one with pad_esd, one AC point
     - ``zq.pad_cap_f``, ``zq.node_cap_f``
   * - ``slicers``
     - Six slicers on clk_buf with both dividers, as in the lane. On CKB two inputs ramp up and down across
       vdd/6 and vdd/2 at trim 0 and one ramps down across vdd/3 at trim -16. On CK three see a step of 7 to
       10 mV from kit inverters that moves 0.9 ps later against the clock every cycle.
     - offsets, hysteresis, trim step and sign, clock-to-sample delay, aperture
   * - ``ladder``
     - The ladder with its code bits from kit inverters, each tap stepped up one coarse segment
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

Each response ``step_v[a][b]`` starts at the boundary of the change from level a to b and is 40 UI long on the
1 ps grid. The run fails when a response is still more than 5 % of its step from its new level in the last
4 UI. ``levels_v`` is the mean of the last 4 UI of every hold of a level.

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

``ladder.tau_s`` is fitted on log |v - v_final| between 60 and 10 % of the step, with v_final from the DC sweep.
The steps (4 to 12, 28 to 36, 44 to 52) cross a coarse segment at the middle of the sub-string, where a tap's
source resistance is highest, so the figure is the slowest of its segment.

ZQ
--

The zq cell is not in the library yet. Until it is, ``fit.zq_front_end`` stands in for it, and it is the only
function that changes when the cell lands. The leg tables are the driver copy's sweep, extended to the model's
8 bits with bits 0 and 1 as the weight-1 leg scaled by 1/4 and 1/2, on and off. ``pad_cap_f`` is a driver copy
with pad_esd and ``node_cap_f`` a copy alone. ``open_leak_s`` is the time for a floating pad with every leg off
to cover 1 - 1/e of its way from vdd to rest, integrated from the off currents of the tables. The references are
the nominal vdd/6, vdd/3 and vdd/2, and the comparator is the slicer cell, with the offsets of the slicer run at
each reference.

Results at tt
-------------

The figures below come from one run of ``benches/pin.py blocks --corner tt`` (transistor schematic, kit models)
on the branch's cells, whose driver still takes its code bits on the sources of its select gates. With a kit
inverter on every code bit that driver closes the top eye (see the failure note "Code bits from kit inverters
close the top eye"), so the logic's joint scan of strobe and thresholds found no passing eye on the model and
stopped with ``no_eye``. Its ZQ stage had finished, so the driver rows below use the logic's codes. The lane
bench refuses to run without trained receiver codes, and was not run.

.. list-table:: Parameters fitted at tt
   :header-rows: 1

   * - Key
     - Value
   * - ``driver.levels_v`` (codes PU 0, 14, 27, 40 and PD 41, 29, 14, 0)
     - 1.8, 115.6, 229.1, 343.8 mV
   * - ``driver.tx_delay_s``, ``driver.rx_delay_s``
     - 84.0 ps, 517.3 ps
   * - ``crosstalk.step_v``, largest value
     - 4.1 mV
   * - ``zq.pad_cap_f``, ``node_cap_f``, ``open_leak_s``
     - 266 fF, 66 fF, 42.8 ns
   * - ``zq.offsets_by_ref_v``
     - +0.49, -0.01, -0.51 mV
   * - ``slicer.trim_step_v``, ``trim_sign``
     - 1.79 mV, -1
   * - ``slicer.clk_to_sample_s``, ``aperture_s``
     - 5.9 ps, 9.9 ps
   * - ``slicer.hysteresis_v``
     - 0 (below the 1 mV ramp step)
   * - ``clock.arrival_s``
     - 468.1 ps, 468.9 ps
   * - ``clock.strobe_delay_s``, last code
     - 108.3 ps
   * - ``ladder.tau_s``
     - 17.3, 18.1, 18.8 ns

The offsets sit within the ramp's resolution of zero. The trim step agrees with the cell's design of about
50 mV over 31 steps.

.. list-table:: Blocks bench at tt
   :header-rows: 1

   * - Figure
     - Value
   * - logic's driver codes (ZQ on the model)
     - PU 0, 14, 27, 40 and PD 41, 29, 13, 0
   * - ``rlm``
     - 0.981
   * - ``rout_level0..3_ohm``
     - 48.7, 47.9, 52.0, 51.1
   * - ``model_eye_height_mv`` (heights 32.0, 50.9, 19.2)
     - 19.2
   * - ``margin_1e12_ui`` (1.5 mV rms noise, 1 ps rms jitter, an estimate)
     - 0
   * - training on the model
     - stopped in the joint scan, ``no_eye``

The logic's ZQ puts PD2 one code below the ZQ sequence on the driver copy (13 against 14), which raises level 2
by 2.9 mV and takes the RLM from 0.995 to 0.981.

Cost
----

.. list-table:: CPU seconds at tt (machine shared with other runs)
   :header-rows: 1

   * - Run
     - CPU s
   * - ``driver``
     - 131
   * - ``slicers``
     - 84
   * - ``clock``
     - 71
   * - ``ladder``
     - 6
   * - ``padcap``
     - 0.7
   * - ``crosstalk``
     - 0.3
   * - the fit in all
     - 293
   * - training in Icarus (a separate run of ``benches/train.py`` on a file of this run)
     - 51
   * - blocks bench in all
     - 492

The bench ran at 156 CPU s before the fit, against a plan of 200. Most of the driver run's cost is its 48 code
inverters, which a run with the code bits on the rails showed (42 CPU s).
