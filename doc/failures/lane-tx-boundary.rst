Lane clock launched off the model's boundary
============================================

A lane run at tt on codes that the logic trained on the model (a driver that takes its code bits on gates only,
strobe code 53) made 85 bit errors in 254, with an open eye of 48.8 mV and 0.48 UI. Every slicer decided 36 to
40 ps after the middle of the transistor eye at its threshold. The slicer clocks arrived where the model put them
(61.2 ps against 61.0 ps, modulo a clock period, from the TX-pad boundary), but the lane's waveform at the RX pad
matched the model's best when shifted by 32 ps.

The lane placed the TX-pad boundary at the centre of the TX eye less half a UI (139 ps after the NAND window edge),
and launched the neighbours and the forwarded clock from there. The model counts from the crossings of the middle
levels at the TX pad, which came 31 ps earlier (108 ps). The TX run now takes the boundary at the crossings, the
same way as the fit, so the lane's clock keeps the relation to the data that training saw on the model.
