Transmit serialiser
===================

Each bit of the pin, msb and lsb, has its own tx_retime and tx_mux4. tx_retime takes a word of eight bits from
the logic on every rising edge of ck1p5 and hands it on as four lanes q0 to q3 that change at 3 GHz. tx_mux4
sends lane i while ck(i) is high and ck(i+1) is low, so out carries d0 to d7 of each word in order at 12 GBd.
The d0 of a word captured on a ck1p5 rising edge goes out in the window that ck0 opens 4 UI later. With
tx_mux4's own delay, the d0 crossing at out comes 4.25 UI after the ck1p5 edge at tx_retime at tt (4.19 UI at
ff and 4.33 UI at ss, from the runs under Results).

.. list-table:: Ports
   :header-rows: 1

   * - cell
     - port
     - use
   * - tx_retime
     - ``d0`` .. ``d7``
     - word from the logic, d0 sent first, steady around the ck1p5 rising edge
   * - tx_retime
     - ``ck1p5``, ``ck1p5b``
     - word clock at 1.5 GHz and its complement
   * - tx_retime
     - ``ck0``, ``ck90``, ``ck180``, ``ck270``
     - 3 GHz phases, ck(i) rising at i UI
   * - tx_retime
     - ``q0`` .. ``q3``
     - lanes to tx_mux4 and nothing else (held nodes, see below)
   * - tx_mux4
     - ``d0`` .. ``d3``
     - lanes from tx_retime
   * - tx_mux4
     - ``ck0``, ``ck90``, ``ck180``, ``ck270``
     - the same four phases
   * - tx_mux4
     - ``out``
     - full-swing serial data to the driver's msb or lsb input
   * - both
     - ``vdd``, ``vss``
     - supply

tx_retime
---------

Every latch in tx_retime is dynamic. It is a clocked inverter, or for four of the capture latches a pass gate,
and while it is closed it holds its output on the gates of the next stage. The table gives each stored node,
the phase in which it loads (in UI after the capture edge, modulo 8) and what it then holds. A ! marks an
inverted copy.

.. list-table:: Stored nodes of tx_retime
   :header-rows: 1

   * - node
     - element
     - loads
     - holds
   * - a0 .. a3
     - pass gate, ck1p5 low
     - 4 to 8
     - d0 .. d3, 0 to 4
   * - m4 .. m7
     - clocked inverter, ck1p5 low
     - 4 to 8
     - !d4 .. !d7, 0 to 4
   * - s4 .. s7
     - clocked inverter, ck1p5 high
     - 0 to 4
     - d4 .. d7, 4 to 8
   * - y6, y7
     - clocked inverter, ck1p5 low
     - 4 to 8
     - !d6, !d7, 8 to 12
   * - b2, b3
     - clocked inverter, ck1p5 and ck90 high
     - 1 to 3
     - !d2, !d3, 3 to 9
   * - x0
     - 2:1 latch, ck0 high
     - a0 0 to 2, s4 4 to 6
     - !d0 2 to 4, !d4 6 to 8
   * - q0
     - clocked inverter, ck180 high
     - 2 to 4, 6 to 8
     - d0 4 to 6, d4 8 to 10
   * - x1
     - 2:1 latch, ck90 high
     - a1 1 to 3, s5 5 to 7
     - !d1 3 to 5, !d5 7 to 9
   * - q1
     - clocked inverter, ck270 high
     - 3 to 5, 7 to 9
     - d1 5 to 7, d5 9 to 11
   * - q2
     - 2:1 latch, ck0 high
     - b2 4 to 6, y6 8 to 10
     - d2 6 to 8, d6 10 to 12
   * - q3
     - 2:1 latch, ck90 high
     - b3 5 to 7, y7 9 to 11
     - d3 7 to 9, d7 11 to 13

The capture latches close on ck1p5 rising, 4 UI after the logic changes d, so they see close to 4 UI of setup
and of hold. Bits 0 and 1 go out within 2 UI of the capture and need nothing more. The other six must outlive
the capture latch, which opens again at 4 UI, so they move on once more. d4 to d7 go into the ck1p5-high
latches s, and d2 and d3 into b, which loads from 1 to 3 UI and then holds until 9 UI. d6 and d7 leave last,
2 and 3 UI after the next capture, so y holds them for another half word.

Each q is re-latched on the phase that holds it still across its window at tx_mux4. q2 and q3 are 2:1 latches
that close on the very edge that opens their window (ck180 and ck270 rising), after two UI to settle. The same
latch for q0 would close on the ck1p5 edge that switches its selection (4 and 8 UI), and for q1 it would need
d5 after s5 has moved on. So q0 and q1 are master-slave flops, in which the 2:1 master samples on ck0 or ck90
falling and the slave closes as the window opens. Every q changes 1 UI after its window has closed and has
settled at least 80 ps before the next one opens.

Two rules set the cells. A pass-gate latch only follows a driven node, so only capture latches are pass gates,
and only for bits whose next stage is not a ck1p5-high latch. A pass gate in front of such a latch would race
it at ck1p5 falling, which is when the logic's data moves. And every path from d to q has an even number of
inversions, which is why d2 and d3 take a pass gate and one clocked inverter while d4 to d7 take two or three
clocked inverters. Each 2:1 latch has its clock pair next to its output, so a closed latch shares no charge
with the branches behind it.

tx_mux4
-------

Each lane inverts its q in a static inverter and passes it to a shared node z through two pass gates in
series. The gate on the data side conducts while ck(i+3) is high and closes the window, and the gate on z's
side conducts while ck(i) is high and opens it. An inverter drives out from z. At each boundary one pair of
complementary clock edges, ck(i) rising and ck(i+2) falling, opens the next lane and closes the last one.
Every lane reaches z the same way, so the timing of an edge depends neither on the lane that sends it nor on
the bits around it. The node between a lane's two gates is driven by the lane's inverter for a full UI before
the window opens, and q only ever sees the inverter's gate.

A NAND mux and two forms of clocked-inverter lanes came first. Their edges moved with the lane's
place in a series stack or with bits sent earlier (see the failure notes "Serialiser mux stack position",
"Serialiser mux stale stack charge" and "Serialiser mux data transistor at the output").

Sizes
-----

``sizing/tx_serialiser.py`` prints every device with its reason from the sizing tables, and its ``--check``
fails if a netlist differs.

.. list-table:: Sizes
   :header-rows: 1

   * - devices
     - fins
     - reason
   * - all of tx_retime
     - 1
     - the slowest stage, a 3-stack into a mux lane input, takes about 55 ps at ss by the tables against an
       open phase of 2 UI
   * - lane inverter, NMOS:PMOS
     - 5:8
     - the chain of inverter and pass gates charges z with a time constant under UI/5 at ss, and the ratio
       gives equal rise and fall there
   * - gate on the data side
     - 8 and 8
     - carries the lane current and does not load z
   * - gate on z's side
     - 4 and 4
     - all four load z, so larger ones cost more than they give
   * - output inverter
     - 6 and 6
     - the slew rule (10 ps step-driven at ss into 1.5 fF and twice the wire) needs 5 and 4, and 6 and 6
       balance rise and fall

tx_retime has 108 transistors (budget 110) and tx_mux4 26 (budget 40). The tables give 0.041 fF of gate a
fin, so one bit loads ck0 and ck180 with 1.09 fF each, ck90 and ck270 with 1.17 fF and ck1p5 and ck1p5b with
0.97 fF. The longest hold, b2 and b3 for 6 UI, loses about 1 mV to leakage at ss.

Clocks
------

Each of the six phases comes from one INVx3_ASAP7_75t_R on the pin supply, which drives both bits and the wire
of four block pins. By the tables its step-driven slew at ss into that load is 11.7 ps. INVx2 would save 12
transistors in the lane, but its slew would be 17 ps, and the clock edges are the edges of the mux windows. ck90 and ck270 carry 2 more fins of tx_retime per bit than ck0 and ck180, so their edges,
and the odd boundaries with them, come a fraction of a picosecond later. The even UI is the longer one at
every corner below.

Results
-------

All figures are from the schematic (transistor netlist, pre-layout) in the bench
``benches/blocks/tx_serialiser.sp``, which checks 160 bits (words 2 to 21 of PRBS7) of one bit of the pin. The
data pins are 50 Ohm sources that change 4 UI after each capture edge, and the clocks come through the six kit
inverters. The other bit's clock pins are the capacitances above, and out drives the msb input of tx_driver
with lsb low, the codes of a trained pin and the pad into pad_esd and rx_term. The columns are the runs
``python3 -m breakoutdq.deck benches/blocks/tx_serialiser.sp --corner tt``, ``--corner ss`` and
``--corner ff``, then the same three with ``--wire 2``.

.. list-table:: Results (schematic)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - tt, 2x wire
     - ss, 2x wire
     - ff, 2x wire
   * - bit errors (of 160)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - jitter, peak to peak (ps)
     - 1.50
     - 1.57
     - 1.79
     - 1.60
     - 2.23
     - 1.85
   * - out rise, 20 to 80 % (ps)
     - 7.8
     - 10.9
     - 6.2
     - 8.5
     - 12.3
     - 6.7
   * - out fall, 80 to 20 % (ps)
     - 7.0
     - 9.9
     - 5.5
     - 7.6
     - 10.9
     - 6.0
   * - even UI (ps)
     - 83.74
     - 83.72
     - 83.72
     - 83.73
     - 83.68
     - 83.72
   * - odd UI (ps)
     - 82.92
     - 82.94
     - 82.94
     - 82.93
     - 82.99
     - 82.94
   * - duty-cycle distortion (ps)
     - 0.82
     - 0.78
     - 0.78
     - 0.80
     - 0.70
     - 0.78
   * - latency (UI)
     - 4.25
     - 4.33
     - 4.19
     - 4.27
     - 4.37
     - 4.21
   * - power of both blocks (uW)
     - 18.3
     - 16.5
     - 21.7
     - 21.7
     - 19.7
     - 25.6
   * - power of the six clock buffers (uW)
     - 24.8
     - 21.9
     - 28.7
     - 28.9
     - 25.6
     - 33.2
   * - capture setup / hold (ps)
     - 322 / 322
     - 317 / 320
     - 325 / 324
     - 316 / 322
     - 308 / 319
     - 320 / 323
   * - re-latch setup / hold (ps)
     - 121 / 87
     - 104 / 88
     - 130 / 87
     - 108 / 88
     - 80 / 90
     - 121 / 87
   * - hand-off setup / hold (ps)
     - 143 / 7.7
     - 135 / 10.1
     - 147 / 6.1
     - 137 / 10.1
     - 127 / 13.5
     - 143 / 7.9

The limits are 4 ps of jitter and 25 ps edges at ss, 1 mW for the two blocks of a bit and 2 mW for the clock
buffers. Jitter is the spread of the 50 % crossings of out about the UI grid. The even and odd UI are the mean
widths of the bits that start on even and odd boundaries. Latency runs from ck1p5 rising at tx_retime to the
d0 crossing at out. The bench took 216 s of CPU at tt in its last run, a little under half of it in
tx_driver, which was loaded as it stood on the day of these runs.

A setup figure is the time from the last change of a held node to the edge that closes its latch. A hold
figure is the time from that edge to the first change of the node the latch samples. Edges are 50 % crossings
at the cell pins. Capture is the eight latches on ck1p5, and re-latch is the lane latches (x0, x1, q2 and q3)
together with each q against its window at tx_mux4. Hand-off is the rest, which is s, y and b and the slaves
of q0 and q1. For s, y and the slaves the latch in front opens on the same clock pair that closes the sampling
one, as inside any master-slave flop, so their hold figure is the clock-to-output delay of the latch in
front. Both latches are clocked inverters on the same two clock nets, and such a pair does not pass data
through an overlap of the two phases.

What was not simulated: layout, device mismatch, supply noise, skew between the clock buffers beyond what
their loads give, the other bit as transistors, data that changes at other times than 4 UI after capture,
and driver codes other than the set above.

Using the blocks
----------------

The held nodes of tx_retime have no DC path while the clocks stand still, so the operating point of a deck
that contains it may fail. The bench starts from rest with uic instead (see the failure note "Serialiser bench
operating point"), and the first two words after the start are not valid. q0 to q3 must drive tx_mux4 and
nothing else, since they are held without a driver across their windows.
