Added-up responses close the eye by a quarter
=============================================

The model builds the slicer-input waveform by adding the level-to-level responses of the walk, one for each
symbol change. To see how far that holds, the driver, pads and board channel (no neighbours, code bits on the
rails) ran 200 PRBS7 symbols at tt with a 2 ps step, and the same symbols were added up from the walk's
responses of the same driver. Both eyes were measured over 127 symbols after 40 of settling.

.. list-table::
   :header-rows: 1

   * - waveform
     - eye heights, levels 0-1, 1-2, 2-3 (mV)
     - widths (UI)
   * - transistor run
     - 59.4, 55.9, 59.9
     - 0.52, 0.58, 0.51
   * - added-up responses
     - 42.6, 44.7, 49.7
     - 0.42, 0.56, 0.43

The two waveforms line up in time (the rms difference is smallest with no shift) but differ by 6.9 mV rms and
15.9 mV at most, so the model's eye comes out about a quarter low. A later run on the current cells traced the same
shortfall to the board's slow tail, which the walk's responses carried from the change before them (failure note
"Walk responses carry the board's slow tail"). This run was not repeated with the fix.
