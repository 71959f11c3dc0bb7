Lane bench
==========

The lane bench places a transmitting pin and a receiving pin at the two ends of the board channel and sends
PRBS7 through the whole transistor data path at one corner. ``benches/pin.py lane`` runs it, first repeating
the block figures of ``pin.py blocks``, then finding the codes that the logic would load, then running the
whole deck. ``make lane`` runs it at tt by hand.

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
is longer than the settling time. Every net between blocks carries 0.15 fF times the wire factor. Static
codes (driver codes, tap codes, trims, strobe code) are tied to the pin's supply or ground.

Codes
-----

Until the logic runs on the model, the bench finds the codes itself, on the transistor blocks at the same
corner:

* Driver codes: the four-level ZQ sequence on a copy of tx_driver (``breakoutdq/zq.py``). One sweep of the pad
  voltage records every leg's current, on and off, and the node that the comparator would see follows for
  every code as the balance of those currents against R_ZQ (50 Ohm, unscaled) or an unloaded node. The
  replicas' extra legs of weight 1/2 and 1/4 are taken as the weight-1 leg scaled. Each search walks the code
  toward its reference and stops on the dither.
* Thresholds: a run of the transmitting pin into the board and the receiving pad (10 words) gives the received
  eye. Each threshold is the ladder code nearest the vertical middle of its eye at its best phase.
* Trims: three slicers with their input tied to their reference (cal = 1) at the chosen threshold voltages,
  with a search on the signed trim, outward from 0, for the code at which the decisions turn to ones. Both interleaves
  take the same trims, since the lane has no mismatch.
* Strobe code: the forwarded clock through the board, pads, clk_rx, strobe_dly at code 0 and clk_buf, loaded by
  the six slicers and both dividers, gives the slicer clock edges. The strobe sweep of the block bench gives
  the delay of every code. The code is the one whose CK and CKB rising edges fall nearest the middle of the
  received eyes.

Figures
-------

``prbs_errors`` and ``prbs_bits`` compare 127 received symbols (254 bits) with those sent, after 40 symbols of
settling. Each interleave's deserialiser words are read once per ck1p5 period, decoded by counting ones, and
aligned to the sent symbols by the latency with fewest errors. ``eye_height_mv`` and ``eye_width_ui`` are the
worst of the three eyes at the receiving pad, which is the slicer input, over the same 127 symbols: each height
at the eye's own best phase and each width at its trained threshold. ``energy_pj_per_bit`` is the average
power that vdd_tx, vdd_rx and the two forwarded-clock sources deliver over the compared symbols, divided by
24 Gb/s. ``lane_cpu_s`` is the CPU time of the lane deck alone.
