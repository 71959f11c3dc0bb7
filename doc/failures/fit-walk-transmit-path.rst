Walk crossings off the lane's transmit path
===========================================

At ss the model's top eye came out 0.060 UI wider than the transistor lane's (0.491 against 0.431 UI), over the
0.05 UI that ``model_width`` allows. The walk of ``fit.driver`` drove MSB and LSB from PWL sources through 50 Ohm
and an INVx3 each, while the lane drives them through tx_retime and the NAND tx_mux4 on the quarter-rate
clocks. The TX-pad crossings by transition did not agree between the two. Taken from each run's mean, the lane
at ss gave +3.3 ps for 0 to 3 and -1.0 ps for 3 to 0, and the walk +3.4 and +1.8 ps.

We tried a walk through ``lane.tx_pin`` with the walk's symbols held 42 UI each: the lane's clocks, retime, mux,
kit cells and code drivers, from power-up with the lane's step of 2 ps. Each change is timed from its NAND
window edge (``lane.Timing.window``), so ``tx_delay_s`` counted from the same edge as the lane's pre-run. The tail
fit was unchanged. The driver run went from 156 to 809 CPU s at ss, because the serialiser switches every UI
through each hold.

.. list-table:: Lane at ss, ``benches/pin.py lane --corner ss`` (schematic lane, model rows from the C++ model)
   :header-rows: 1

   * - Figure
     - walk on kit inverters (commit 7a24571)
     - walk through ``lane.tx_pin`` (the tried change, not kept)
   * - model eye widths, levels 0-1, 1-2, 2-3 (UI)
     - 0.518, 0.500, 0.491
     - 0.524, 0.503, 0.485
   * - ``model_width_error_ui``
     - 0.060
     - 0.054
   * - ``model_eye_error_pct``
     - 3.4
     - 4.5

The trained codes came out the same, so the transistor lane did not change (0.431 UI, 52.6 mV). The width
improved by 0.006 UI only. The crossings of the new walk, from their mean, are 0 to 3 +3.7, 2 to 3 -1.2, 1 to 3
-0.1, 3 to 2 -2.3, 3 to 1 -0.9 and 3 to 0 +1.5 ps, so 3 to 0 and 2 to 3 still sit 2.5 and 2.2 ps off the lane.

Two causes remain, both read from the waveforms of that run and of two side runs at ss.

The first is the driver's edge after a long hold. A side run of the same deck (``lane.tx_pin``, quiet board)
held 3 and 0 for 12 UI and then alternated them every 1 and 2 UI, and did the same for 3 and 1 and for 2 and 3.
The MSB and LSB crossings at the driver input moved by at most 2.2 ps with the hold (rising 57.2 to 58.8 ps and
falling 55.4 to 57.6 ps after the window edge). At the TX pad the walk's responses, added up on that run's
symbols, crossed 2.8 to 6.1 ps later than the run for 3 to 0 and 0 to 3, 2.8 to 4.4 ps later for 3 to 1 after
short holds, and 0.8 to 2.4 ps later for 1 to 3, 2 to 3 and 3 to 2. The only change
that the walk predicted within 0.5 ps was 3 to 1 after 22 UI of level 3. So the walk's isolated changes are
later than the same changes in a stream, by an amount that differs per transition, and the difference arises
between the driver input and the TX pad. Its mechanism is not isolated. It is not the slot (symbol index mod
4), because all the walk's rising changes fell in slot 2 and all its falling ones in slot 0, and a walk held
43 UI, which spreads them over the four slots, gave the same 0.485 UI. It is not the neighbours, because the
side run had a quiet board. The side run took 328 CPU s and the walk held 43 UI 755 CPU s.

The second is at the RX pad. The lane's pad sits 2.7 mV below the model's on average, with a ripple of 3.3 mV
peak to peak that repeats every slicer clock edge, on CK and CKB alike, so we read it as the slicers' input
charge (kickback). The model's pad load is a 9 fF capacitor. Taking that clock-locked part off the lane's
waveform widens the lane's top eye from 0.431 to 0.449 UI, which would leave the worst widths 0.030 to 0.036 UI
apart.

A fit that captures the first cause would need responses that depend on the preceding symbols at the TX pad, or a
walk whose changes follow short holds. The second needs the slicers' input charge in the model or in the fit's
receiver load. Neither is done, so ``model_width`` stays pending at ss.

The walk through the transmit path was not kept. It gained 0.006 UI at ss for 650 CPU s more in every blocks
run, and the fit still walks on kit inverters. This was the third attempt on ``model_width``: the raw walk gave
0.033 UI at ss and 0.084 UI at ff, the tail fit 0.060 UI at ss (0.006 at tt, 0.015 at ff), this walk 0.054 UI
at ss.
