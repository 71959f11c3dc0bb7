PRBS checker on every pin
=========================

With a checker and six slicer counters in each pin's dq_rx, the first synthesis of dq_top came to 55,044
generic cells, and dq_rx alone to 952 cells a pin. Training measures one pin at a time, so one checker now
serves all pins. It is clocked by the selected pin's RX clock through a glitch-free clock select, and each pin
keeps only its thermometer decoder for the received bits. The PRBS source is shared the same way.
