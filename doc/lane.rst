Lane bench
==========

The lane bench places a transmitting pin and a receiving pin at the two ends of the board channel and sends
PRBS7 through the whole transistor data path at one corner. ``benches/pin.py lane`` runs it, first measuring
the blocks and fitting the model, then finding the codes that the logic would load, then running the whole
deck. ``make lane`` runs it at tt by hand.

What the bench drives
---------------------

The logic's side of the transmitter is a set of bench sources through 50 Ohm with 25 ps ramps (15 ps from 20 to
80 %): eight MSB and eight LSB lines at 1.5 GHz, which change on the symbol boundary at the transmit pad nearest
4 UI after each ck1p5 rising edge. The TX clocks come through one INVx3_ASAP7_75t_R per phase on the pin's own
supply, which is the pin's clock buffer: the four 3 GHz phases, ck1p5 and its complement are sines into those
inverters. Symbol n carries bits
2n and 2n+1 of PRBS7 as MSB and LSB. A word's first symbol leaves in the NAND window that opens 4 UI after its
capture edge.

Neighbours A and B are bench PAM-4 sources through 50 Ohm, on PRBS7 shifted by 43 and 86 symbols, with their
symbol edges aligned to the victim's at the transmit pad. The forwarded clock is a differential 6 GHz PWL
pair through 50 Ohm each, 0 to 0.35 V open circuit with 25 ps ramps, whose edges fall on the victim's symbol
boundaries at the transmit pad. Every neighbour and clock line ends in pad_esd and a 50 Ohm termination (inside
clk_rx for the clock pair). Each PWL time is rounded to a whole femtosecond, so the data lines, the neighbours
and the clock share their breakpoints exactly (see the note on the lane's cost).

Both pins have their own supply, vdd_tx and vdd_rx, which ramp from 0 to vdd in the first 100 ps. The deck
starts at rest (``uic``) because the dynamic latches of tx_retime and the dividers leave no unique operating
point. The three decoupled thresholds start at the voltage the ladder gives them, since their time constant
is longer than the settling time. Every net between blocks carries 0.15 fF times the wire factor. Every static
code bit (driver codes, tap codes, trims, calibration switch, strobe code) comes from its own kit INVx1, as a
register would drive it, and the strobe code goes out in Gray code.

Codes
-----

Every code comes from the logic's own training on the lane model, fitted from the transistor blocks at the
same corner (``doc/training.rst``). The lane bench measures the blocks, writes the model's parameters, runs
``dq_top``'s training against the model and keeps the codes it ends with: the driver codes of the four-level ZQ
calibration, the three threshold codes, the six slicer trims and the strobe code. It then runs the whole
transistor deck on those codes. A TX pre-run of the transmitting pin
into the board and the receiving pad (10 words) first gives the symbol boundary at the TX pad, which times the
neighbours and the forwarded clock. If the training stops before the receiver has codes, the lane bench stops
with an error.

Figures
-------

``prbs_errors`` and ``prbs_bits`` compare 127 received symbols (254 bits) with those sent, after 40 symbols of
settling. Each interleave's deserialiser words are read once per ck1p5 period, decoded by counting ones, and
aligned to the sent symbols by the latency with fewest errors. ``eye_height_mv`` and ``eye_width_ui`` are the
worst of the three eyes at the receiving pad, which is the slicer input, over the same 127 symbols: each height
at the eye's own best phase and each width at its trained threshold. The symbol boundaries are placed on the
threshold crossings of the same symbols. ``energy_pj_per_bit`` is the average power that vdd_tx, vdd_rx and the
two forwarded-clock sources deliver over the compared symbols, divided by 24 Gb/s. ``lane_cpu_s`` is the CPU time
of the lane deck alone.
