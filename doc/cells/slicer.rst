Slicer
======

Each of the six slicers is a PMOS-input StrongARM comparator, because the received signal and the thresholds
sit between vss and vdd/2. The comparator resets while clk is low and decides on the rising edge of clk, and a
set-reset latch turns its return-to-zero outputs into q, which holds the decision until the next rising edge.
q is 1 when in is above ref plus the offset and the trim.

The offset trim is 6-bit sign-magnitude (t5 the sign, t4..t0 the magnitude). A positive trim (t5 = 0) lowers
the threshold. Two triode sinks on the comparator's integration nodes take their gate voltages from a resistor
DAC of the magnitude bits, and t5 steers the DAC to one side and the mid-rail level to the other, so the trim
range is about +-50 mV in 31 steps. cal = 1 connects the in-side input gate to ref instead of in, and an always-on
dummy switch gives the ref side the same path, so the logic can search the trim for an even split of decisions.
The input devices are the single instances ``Nin_p`` and ``Nin_n``, where the mismatch bench will set
``delvtrand``.

The cell has 33 transistors. The reasons for each size are in ``cells/slicer.sp`` beside the devices, and
``sizing/slicer.py --check`` compares them with the gm/ID and delay tables. The block benches are
``benches/blocks/slicer_offset.sp`` and ``benches/blocks/slicer_timing.sp``.

In the lane bench's trim search at each corner (the sign-off run of the README), the six slicers at their
trained thresholds came to trims of 0 to +2 steps, so the systematic offset of the cell is a few millivolts.
