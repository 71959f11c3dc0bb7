Code bits from kit inverters close the top eye
==============================================

The fit drives every code bit of the driver from its own INVx3_ASAP7_75t_R, as the logic's registers will. In
tx_leg the code bits feed the sources of the level-select pass gates, so a code line carries the charge that
switches its leg's predriver. The lane deck ties the code bits to the rails instead.

Two transistor runs at tt of the driver, pads and board channel (no neighbours) on 200 PRBS7 symbols, with
eyes over 127 symbols after 40 of settling, show what that costs:

.. list-table::
   :header-rows: 1

   * - code bits
     - eye heights, levels 0-1, 1-2, 2-3 (mV)
     - widths (UI)
   * - tied to the rails
     - 59.4, 55.9, 59.9
     - 0.52, 0.58, 0.51
   * - one INVx3 each
     - 45.1, 59.6, 9.6
     - 0.31, 0.57, 0.07

With kit inverters the driver also stops being a function of the two levels of each transition, because a code
line recovers over more than one UI. The walk's responses added up on the same symbols give 30.2, 47.1 and
21.1 mV, and the logic's joint scan of strobe and thresholds on that model ends with no passing eye.

The cure is in the driver, which must take its code bits on gates only. Until the lane and the fit see the same
driver with the same code drivers, the model is not held against the lane.
