Walk responses carry the board's slow tail
==========================================

The model's eye came out a quarter low against the transistors. To find why, the walk of the fit (``fit.driver``,
ZQ codes 0, 14, 27, 40 and 41, 29, 14, 0) and the TX pre-run of the lane (``blocks.tx_prerun``, same codes,
neighbours driven) ran at tt on this branch's cells. The model's waveform (``bdq_waveform`` on the pre-run's 80
symbols) and the pre-run's RX pad were then put on one time axis, with t = 0 at the TX-pad boundary of symbol 0,
and compared from symbol 24 to 64.

.. list-table:: Model against the pre-run, tt, eyes through ``lane.slicer_eye``
   :header-rows: 1

   * - waveform
     - heights, levels 0-1, 1-2, 2-3 (mV)
     - widths (UI)
     - difference from the pre-run, rms and mean (mV)
   * - transistor pre-run
     - 63.1, 58.2, 61.9
     - 0.545, 0.674, 0.524
     -
   * - model, responses sliced from the walk
     - 61.9, 50.9, 48.0
     - 0.611, 0.593, 0.425
     - 10.7, -8.6
   * - model, tail-free responses of 40 UI
     - 66.2, 53.4, 63.3
     - 0.614, 0.617, 0.506
     - 5.3, +1.4
   * - model, tail-free responses of 120 UI
     - 66.2, 56.2, 62.7
     - 0.614, 0.629, 0.506
     - 5.4, +3.2

Most of the suspects were clean. The best time shift between the two waveforms is 0 ps (searched over ±10 ps in
2 ps steps), the crosstalk moves the model's eyes by less than 1 mV, the C++ sum gives the eye heights of a sum
done in Python within 0.6 mV, and both runs drive each code bit from its own INVx3_ASAP7_75t_R.

The fault is in the responses' start and end levels. The board's skin loss gives a step response with a tail
that falls as a power of the time since the change. At tt a step of 1 V is still -0.205 (t / UI)^-0.66 V from
its end, which fits every hold from 20 to 42 UI to 0.086 mV rms. So a level held for 42 UI is 2 mV a level step
from where it settles, at the TX pad as well as at the RX pad. The fit took ``levels_v`` as the mean of the
last 4 UI of each hold, and each response as a raw slice of the walk. The slices therefore started up to 1.9 mV
off level a, because they held the tail of the change before them, and ended up to 2.4 mV off level b. The model
adds one response for every change in a record, about 30 in 40 UI of PRBS7, so those offsets added up to a
random walk of 6 to 10 mV that closed the eye. The held levels were also low (343.8 mV for level 3 against
348.1 mV settled).

The fit now fits the settled levels and the tail's scale and power to the late part of every hold by least
squares, with the power taken on a grid of 0.01. Each response is the walk after its change less the fitted tails
of the changes before it, so it starts within 0.11 mV of level a. Past the 40 UI taken from the walk it goes on
with its own fitted tail to 120 UI, because records cut at 40 UI drop 2 mV a level step, which still cost 8 % of
the worst eye. The longer records triple the cost of ``bdq_waveform`` (0.07 to 0.19 CPU s for 84 symbols).

The remaining 5.4 mV rms (14.8 mV at most, on edges) is not isolated. The pre-run holds level 0 before symbol 0,
while the model holds the level of symbol 0 (level 3) before t = 0. Adding that first step to the model, from a
model run without crosstalk, moves the mean difference from +3.2 to -2.9 mV but leaves 5.1 mV rms at tt, so the
start explains little of it there. At ss the same step takes the difference from 7.0 to 3.7 mV rms.

``tests/test_fit.py`` builds a walk on a channel with a known edge and power-law tail and holds the tail fit to its
levels and tail, and the added-up responses to the exact waveform of a PRBS7 stream within 1 mV. Raw slices of
the same walk are 18 mV off.

The walk took 170 CPU s and the pre-run 260 CPU s at tt, on a shared machine. The tail fit takes under a CPU second.
