Transmit serialiser
===================

Each bit of the pin, msb and lsb, has its own tx_retime and tx_mux4. tx_retime takes a word of eight bits from
the logic on every rising edge of ck1p5 and hands it on as four lanes q0 to q3 that change at 3 GHz. tx_mux4
sends lane i while ck(i) is high and ck(i+1) is low, so out carries d0 to d7 of each word in order at 12 GBd.
The d0 of a word captured on a ck1p5 rising edge goes out in the window that ck0 opens 4 UI later. With
tx_mux4's own delay, the d0 crossing at out comes 4.32 UI after the ck1p5 edge at tx_retime at tt (4.26 UI at
ff and 4.43 UI at ss, from the runs under Results).

.. list-table:: Ports
   :header-rows: 1

   * - cell
     - port
     - use
     - tolerance
   * - tx_retime
     - ``d0`` .. ``d7``
     - word from the logic, d0 sent first, steady around the ck1p5 rising edge
     - changes 4 UI after the capture edge in every run below
   * - tx_retime
     - ``ck1p5``, ``ck1p5b``
     - word clock at 1.5 GHz and its complement
     - skew to the 3 GHz phases within 40 ps either way
   * - both
     - ``ck0``, ``ck90``, ``ck180``, ``ck270``
     - 3 GHz phases, ck(i) rising at i UI
     - quadrature error and duty error of each phase together at most 3 ps
   * - tx_retime
     - ``q0`` .. ``q3``
     - lanes to tx_mux4 and nothing else (held nodes, see below)
     -
   * - tx_mux4
     - ``d0`` .. ``d3``
     - lanes from tx_retime
     - steady from ck(i) rising to ck(i+3) falling
   * - tx_mux4
     - ``out``
     - full-swing serial data to the driver's msb or lsb input
     -
   * - both
     - ``vdd``, ``vss``
     - supply
     -

The quadrature error is how late the ck90 and ck270 pair is against its place 1 UI after ck0 and ck180. The
duty error of a phase is its high time less 2 UI. Both are taken at the cell pins, so they include the clock
buffers. Clock tolerance, below, explains the figures.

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

Each lane inverts its q into x and gates x in a NAND3 with the two clocks that bound its window, so the lane's
output g is low while ck(i) and ck(i+3) are both high and q is low. In the NAND3's pull-down the opening clock
ck(i) sits next to g, then the closing clock ck(i+3), then x. Whenever x is high the two lower devices are on
for a UI before the window opens, so every falling g starts from the same discharged stack. The even lanes
(0 and 2) meet in one NAND2 and the odd lanes in another, and a NOR2 of the two drives out. Every boundary hands
over from one NAND2 to the other, so all four boundaries take the same path, and out follows q as before.

A falling edge of out starts when ck(i) rises and the NAND3 stack pulls g down. A rising edge starts when
ck(i+3) falls and one PMOS pulls the closing lane's g up. These two are sized against each other for equal
rise and fall at ss (see the failure note "Serialiser NAND mux rise and fall"). The NAND2 and the NOR2 each
have two series stacks in opposite order, so every input sits once next to the output and once next to the
rail, and no lane's edge depends on its place in a stack. That place cost the first NAND mux 9.5 ps of jitter
(see "Serialiser mux stack position"). In the bench each group of edges (one direction at one boundary) now
spreads by less than 0.5 ps at ss.

Where two low bits meet, the closing lane's NAND2 falls while the other rises, and out moves briefly toward
vdd. The bench reports the largest such move as the runt (34 mV at ss). The lane inverter keeps q, a held
node of tx_retime, on one small gate pair whose output does not move inside the window.

tx_mux4 loads each phase with the opening and closing inputs of two NAND3s. Two dummy gates, 2 NMOS fins on
ck0 and 2 PMOS fins on ck180, match the extra gates that tx_retime puts on ck90 and ck270. Without them the
odd boundaries came about 0.4 ps late at ss.

A pass-gate mux and two forms of clocked-inverter lanes came before this cell. The clocked-inverter lanes
moved their edges with the bits sent earlier, and the pass-gate mux had to be widened before its shared node
settled at ss (see the failure notes "Serialiser mux stale stack charge", "Serialiser mux data transistor at
the output" and "Serialiser mux settling at ss").

Clock tolerance
---------------

Every edge of out is a clock edge. A falling edge follows ck(i) rising as lane i opens, and a rising edge
follows ck(i+3) falling as lane i-1 closes. So an error of the phases reaches out one to one, in this mux as in
any quarter-rate mux. A quadrature error q moves the odd boundaries by q, so the jitter grows by q and the duty
error at out (even UI less odd UI) by 2q. A duty error e of the phases moves every rising edge of out against
the falling ones by e. ck1p5 clocks tx_retime alone, and its skew to the 3 GHz phases only moves the
retiming margins.

The serialiser may spend 4 ps of jitter at ss, peak to peak about the UI grid, and the duty error at out is a
part of that figure because it moves every other boundary. The mux's own jitter at ss is 0.82 ps with clean
phases, and every picosecond of quadrature error or of duty error adds one, so the phases may carry at most
3 ps of the two together. The bench's 3 ps of quadrature error sits at that bound and gives 3.79 ps. The duty
error at out is then 6 ps, and half of it comes off the short UI. A negative duty error of the phases, which was
not simulated, would first cancel the 0.8 ps by which the rising edges of out trail the falling ones, so the
bound should be conservative on that side.

.. list-table:: Clock errors at ss (schematic)
   :header-rows: 1

   * - errors at the sources
     - jitter (ps)
     - duty error at out (ps)
     - bit errors (of 160)
     - smallest setup / hold (ps)
     - CPU (s)
   * - none
     - 0.82
     - -0.01
     - 0
     - 119 / 90
     - 282
   * - 3 ps quadrature (the bench)
     - 3.79
     - 6.02
     - 0
     - 119 / 87
     - 316
   * - 2 ps duty
     - 2.85
     - 0.34
     - 0
     - 120 / 88
     - 304
   * - 3 ps quadrature, ck1p5 40 ps late
     - 3.81
     - 6.06
     - 0
     - 78 / 97
     - 328
   * - 3 ps quadrature, ck1p5 40 ps early
     - 3.78
     - 6.02
     - 0
     - 132 / 53
     - 335

Each row is the bench at ss with ``quadrature``, ``duty`` and ``word_skew`` set as named. The smallest setup
and hold are taken over the capture and re-latch latches. A ck1p5 skew of 40 ps either way moves them by 34 to
41 ps and leaves out as it was, so ck1p5 may be skewed by 40 ps either way. Larger skews were not simulated.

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
     - the slowest stage, a 3-stack into a mux lane input, takes about 40 ps at ss by the tables against an
       open phase of 2 UI
   * - lane inverter, NMOS:PMOS
     - 2:3
     - x has a UI to settle, and q sees one small gate pair
   * - NAND3 PMOS (open, close, x)
     - 2 each
     - the close device times the rising edge of out, and each clock gate adds to the clock load
   * - NAND3 stack (open, close, x)
     - 5 each
     - times the falling edge of out, 5 against 2 gives equal rise and fall at ss
   * - NAND2 PMOS, stack devices
     - 3, 3
     - two stacks of two pull down like one 3-fin device
   * - NOR2 NMOS, stack devices
     - 4, 4
     - the slew rule (12.5 ps step-driven at ss into 1.5 fF and twice the wire) needs 3 and 4, and 4 and 4
       balance rise and fall
   * - clock dummies on ck0 and ck180
     - 2
     - match tx_retime's extra gates on ck90 and ck270

tx_retime has 108 transistors (budget 110) and tx_mux4 52, over its budget of 40 (see the failure note
"Serialiser NAND mux device count"). The tables give 0.041 fF of gate a fin, so one bit loads each of the four
phases with 19 fins (0.77 fF) and ck1p5 and ck1p5b with 24 fins (0.97 fF). The longest hold, b2 and b3 for 6 UI,
loses about 1 mV to leakage at ss.

Clocks
------

Each of the six phases comes from one INVx3_ASAP7_75t_R on the pin supply, which drives both bits and the wire
of four block pins. By the tables its step-driven slew at ss into that load is 10.5 ps. INVx2 would save 12
transistors in the lane, but its slew would be 15 ps, over the 12.5 ps rule, and the clock edges are the
edges of the mux windows. With the dummies every phase carries the same load.

Results
-------

All figures are from the schematic (transistor netlist, pre-layout) in the bench
``benches/blocks/tx_serialiser.sp``, which checks 160 bits (words 2 to 21 of PRBS7) of one bit of the pin. The
data pins are 50 Ohm sources that change 4 UI after each capture edge, and the clocks are 50 Ohm sources with
25 ps ramps into the six kit inverters. The sources put 3 ps of quadrature error on ck90 and ck270
(``quadrature=3p``), and the bench has ``duty`` and ``word_skew`` for the other two errors. The other bit's
clock pins are the capacitances above, and out drives the msb input of tx_driver with lsb low, the codes of a
trained pin and the pad into pad_esd and rx_term. The columns are the runs
``python3 -m breakoutdq.deck benches/blocks/tx_serialiser.sp --corner tt``, ``--corner ss`` and
``--corner ff`` on the cells and bench of commit b7f55a6, each in its own folder under ``build/``.

.. list-table:: Results with 3 ps of quadrature error (schematic)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - bit errors (of 160)
     - 0
     - 0
     - 0
   * - jitter, peak to peak (ps)
     - 3.33
     - 3.79
     - 3.82
   * - out rise, 20 to 80 % (ps)
     - 7.0
     - 9.9
     - 5.7
   * - out fall, 80 to 20 % (ps)
     - 7.2
     - 9.6
     - 5.9
   * - even UI (ps)
     - 86.29
     - 86.34
     - 86.24
   * - odd UI (ps)
     - 80.38
     - 80.32
     - 80.43
   * - duty error (ps)
     - 5.91
     - 6.02
     - 5.81
   * - runt (mV)
     - 35
     - 34
     - 38
   * - latency (UI)
     - 4.32
     - 4.43
     - 4.26
   * - power of both blocks (uW)
     - 21.1
     - 18.5
     - 25.1
   * - power of the six clock buffers (uW)
     - 20.6
     - 18.3
     - 23.8
   * - capture setup / hold (ps)
     - 322 / 322
     - 317 / 320
     - 325 / 324
   * - re-latch setup / hold (ps)
     - 133 / 85
     - 119 / 87
     - 141 / 85
   * - hand-off setup / hold (ps)
     - 148 / 8.3
     - 142 / 10.6
     - 152 / 6.9
   * - CPU of the run (s)
     - 318
     - 316
     - 307

The limits are 4 ps of jitter and 25 ps edges at ss, 1 mW for the two blocks of a bit and 2 mW for the clock
buffers. Jitter is the spread of the 50 % crossings of out about the UI grid. The even and odd UI are the mean
widths of the bits that start on even and odd boundaries, and the duty error is their difference. The runt is
the largest move of out toward the other level across a boundary between equal bits. Latency runs from ck1p5
rising at tx_retime to the d0 crossing at out.

The pass-gate mux that came before this cell gave the first column below at ss, in the bench as it stood
before this change with the same 3 ps of quadrature error added. That bench loaded the other bit's clock pins
with the pass-gate mux's gates and had no runt figure.

.. list-table:: tx_mux4 before and after, ss, 3 ps of quadrature error (schematic)
   :header-rows: 1

   * - figure
     - pass-gate mux
     - NAND mux
   * - bit errors (of 160)
     - 0
     - 0
   * - jitter, peak to peak (ps)
     - 4.66
     - 3.79
   * - out rise, 20 to 80 % (ps)
     - 11.0
     - 9.9
   * - out fall, 80 to 20 % (ps)
     - 10.0
     - 9.6
   * - even UI (ps)
     - 86.80
     - 86.34
   * - odd UI (ps)
     - 79.87
     - 80.32
   * - duty error (ps)
     - 6.93
     - 6.02
   * - latency (UI)
     - 4.35
     - 4.43
   * - CPU of the run (s)
     - 310
     - 316

A setup figure is the time from the last change of a held node to the edge that closes its latch. A hold
figure is the time from that edge to the first change of the node the latch samples. Edges are 50 % crossings
at the cell pins. Capture is the eight latches on ck1p5, and re-latch is the lane latches (x0, x1, q2 and q3)
together with each q against its window at tx_mux4. Hand-off is the rest, which is s, y and b and the slaves
of q0 and q1. For s, y and the slaves the latch in front opens on the same clock pair that closes the sampling
one, as inside any master-slave flop, so their hold figure is the clock-to-output delay of the latch in
front. Both latches are clocked inverters on the same two clock nets, and such a pair does not pass data
through an overlap of the two phases.

With this mux the lane at tt (``benches/pin.py lane --corner tt``, the current driver, 3 GHz phases from sine
sources with no quadrature error) compared 254 bits with 0 errors. At the slicer input its eye was 51.9 mV
high and 0.458 UI wide, and the energy was 0.275 pJ/bit, all from the schematic. Its lane deck took 1016 CPU s
and the whole bench 1542 CPU s. The run with the pass-gate mux in the README gave 53.1 mV, 0.45 UI and
0.273 pJ/bit.

With doubled wire loads at ss (``--wire 2``) the bench sent all 160 bits with 4.12 ps of jitter, 6.10 ps
of duty error, 11.1 and 11.0 ps edges, a 37 mV runt and 99 / 88 ps of smallest setup and hold, in 297 CPU s.
The jitter is 0.12 ps over the 4 ps there, so with that wire the phases may carry about 2.9 ps of error
instead of 3 ps (see the failure note "Serialiser NAND mux with doubled wire").

What was not simulated: layout, device mismatch, supply noise, the other bit as transistors, data that
changes at other times than 4 UI after capture, driver codes other than the set above, and doubled wire
loads at tt and ff.

Using the blocks
----------------

The held nodes of tx_retime have no DC path while the clocks stand still, so the operating point of a deck
that contains it may fail. The bench starts from rest with uic instead (see the failure note "Serialiser bench
operating point"), and the first two words after the start are not valid. q0 to q3 must drive tx_mux4 and
nothing else, since they are held without a driver across their windows.
