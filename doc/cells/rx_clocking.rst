Receive divider and deserialiser
================================

At the back of the receiver, six slicers decide the PAM-4 symbols, three thresholds on each of the two
half-rate interleaves. Each slicer makes one decision every 166.7 ps and holds it on its output q. An rx_deser
per slicer collects four consecutive decisions of q and hands them to the logic as d0 to d3 once every 666.7 ps,
so the logic receives 24 bits per 1.5 GHz cycle. The deserialisers run on a ck3 (3 GHz) and a ck1p5 (1.5 GHz)
from the pin's one clk_div. Its pair on CKB (ck3_0, ck1p5_0) drives the three deserialisers of interleave 0, and
its pair on CK (ck3_1, ck1p5_1) drives those of interleave 1. Each deserialiser's rising clock edge therefore comes
half a period after the edge that made its slicer's decisions, close to the middle of the time q is valid.

Both cells are dynamic CMOS with no reset. The divider has 44 transistors and the deserialiser has 50.

Clock divider
-------------

clk_div counts on ck with a ripple counter of two true single-phase clock (TSPC) toggle flops. The flop ``half``
toggles on every rising edge of ck and a 3-fin inverter turns it into ck3_1. The flop ``quarter`` is clocked by
``half`` and an 8-fin inverter turns it into ck1p5_1. ``quarter`` toggles where ck3_1 falls, so every ck1p5_1
edge follows a falling ck3_1 edge by one flop delay, about 16 ps at typical. Because a toggle flop has two states
and both are part of its count, the counter starts from any state and cannot slip. A missing ck pulse or a long
ck phase only delays the count, since every flop holds its state dynamically through it.

Interleave 0's pair is not counted again on ckb but copied from the counter. The flop ``retimed_half`` samples
``half`` on every rising edge of ckb, half a ck period after ``half`` has settled, and its complement is ck3_0. The
flop ``retimed_quarter`` is clocked by ``retimed_half``, so it samples ``quarter`` where ck3_0 falls, in the
middle of the two ck periods for which ``quarter`` holds. An 11-fin inverter turns it into ck1p5_0. Each edge of
ck3_0 and ck1p5_0 therefore comes exactly one UI (half a ck period) before the matching edge of ck3_1 and ck1p5_1,
whatever state the four flops power up in. The state of the counter still sets which four decisions form a word,
which the logic's word alignment finds as before. The copy has the same ripple skew from ck3_0 to ck1p5_0 as the
counter, so the deserialisers see the same clocks on both sides.

ck1p5_0 is the pin's RX word clock, which also carries the 2 fF of the logic's clock input. The logic takes all
24 bits on its rising edge: interleave 0's word was loaded on the rising edge of ck1p5_0 one period before, and
interleave 1's one UI later on ck1p5_1. Interleave 1's bits thus reach the logic one UI later than interleave
0's, plus the same clock-to-output of rx_deser (see the divider bench below for the measured delay). If the logic
captured on ck1p5_1 instead, interleave 0's next word would arrive 69 ps before the edge and the symbol pairs
would split across two words.

In the first and last stage of each flop the clocked transistor sits next to the output node. The node inside
the stack then cannot dump its charge into the output while the clock holds the stage off (see the note on
divider stack charge sharing). The copy has no race with the counter. ``half`` settles before ck3_1, which follows ck by 25 ps at
most at typical, so it holds still for more than 55 ps before the ckb edge that samples it, and ``quarter`` changes only
while ``retimed_half`` is high, when a TSPC flop has already evaluated and ignores its input. The note on the
divider phase at power-up gives the failure that led to the copy.

.. list-table:: Ports of ``clk_div``
   :header-rows: 1

   * - port
     - direction
     - description
   * - ``ck``
     - in
     - 6 GHz slicer clock CK (ck_s) from clk_buf, clocks the counter
   * - ``ckb``
     - in
     - 6 GHz slicer clock CKB (ckb_s) from clk_buf, clocks the copy
   * - ``ck3_0``
     - out
     - ck divided by 2, copied on ckb, one UI ahead of ck3_1, interleave 0's deserialisers
   * - ``ck1p5_0``
     - out
     - ck divided by 4, copied on ckb, one UI ahead of ck1p5_1, interleave 0's deserialisers and the RX word clock
   * - ``ck3_1``
     - out
     - ck divided by 2, interleave 1's deserialisers
   * - ``ck1p5_1``
     - out
     - ck divided by 4, interleave 1's deserialisers
   * - ``vdd``, ``vss``
     - supply
     -

Deserialiser
------------

We number the rising edges of the clock that times a deserialiser's ck3 and ck1p5 (ckb for interleave 0, ck for
interleave 1) as slots. The decision for slot n is made on the rising edge of the
other interleave's clock half a period before, and q holds it from 38 ps before to 103 ps after the slot when q
changes anywhere from 20 ps to 45 ps after its slicer edge. In our bench the source of q changes 30 ps after the
other clock rises, which is 53.3 ps before the slot, and q itself changes about 40 ps after the slicer edge
(43 ps before the slot) once the kit inverter has driven it.

ck3 toggles in every slot. On the slots where it falls, ck1p5 toggles about 16 ps later. We take a slot where
ck1p5 rises as slot 4 of a word, so the word holds the decisions of slots 1 to 4.

* In slots 1 and 3 ck3 rises, and the odd flop closes on q and keeps that decision on the node ``odd`` for two
  slots.
* In slot 2 ck1p5 falls. ``d1_sample`` closes on q and ``d0_sample`` closes on ``odd``, which holds the decision
  of slot 1.
* In slot 4 ck1p5 rises. ``d3_master`` closes on q, ``d2_master`` closes on ``odd`` (slot 3), and ``d1_hold`` and
  ``d0_hold`` close on the two samples from slot 2. The four output gates open on the same edge.

So all four d change together right after ck1p5 rises, 14 ps later at typical and within 2 ps of each other, and
they hold until the next rising edge of ck1p5. d0 holds the earliest decision and d3 the latest. The logic
captures them on the next rising edge of ck1p5_0. For example, if q carries
1, 0, 1, 1 in slots 1 to 4, then d0 to d3 read 1, 0, 1, 1 from just after slot 4 until just after slot 8. The
decision in d0 reaches the logic 639 ps after its slicer edge at typical, and the one in d3 after 139 ps.

Every latch is a transfer gate followed by an inverter, so each gate that drives a later stage is fed by a driven
node. The outputs are transfer gates too. They are driven from an inverter while ck1p5 is high and hold d on the
logic input while it is low. q drives only one inverter, whose output feeds the three sampling gates, and each
clock gets a local complement from its own inverter. The notes on the deserialiser hold node and on
the input capacitance on q explain why.

The odd decisions are sampled on ck3 and moved to the ck1p5 latches one slot later, in the middle of the two
slots for which ``odd`` holds them. Any skew between ck3 and ck1p5 of less than about a third of a slot is therefore harmless,
which is why the ripple skew needs no matching.

.. list-table:: Ports of ``rx_deser``
   :header-rows: 1

   * - port
     - direction
     - description
   * - ``q``
     - in
     - slicer decision, 0.20 fF to 0.27 fF
   * - ``ck3``, ``ck1p5``
     - in
     - divided clocks from clk_div
   * - ``d0``
     - out
     - decision of slot 1, the earliest
   * - ``d1``, ``d2``
     - out
     - decisions of slots 2 and 3
   * - ``d3``
     - out
     - decision of slot 4, the latest
   * - ``vdd``, ``vss``
     - supply
     -

Sizes
-----

``python3 sizing/rx_clocking.py`` sets every size from the unit-inverter delay tables at ss with the wire loads
doubled and prints them, and ``--check`` compares them with the two cells. A driver of n fins is taken as the unit inverter into its load
divided by n. A transfer gate in series counts as half a stack, and a two-high stack as a whole one.

.. list-table:: Sizes (fins per device)
   :header-rows: 1

   * - devices
     - fins
     - rule at ss
   * - rx_deser latch gates and inverters
     - 1
     - minimum, 9 ps into the next gate pair
   * - rx_deser output drivers and output gates
     - 2
     - 19 ps into 1 fF plus wire through the gate
   * - rx_deser q inverter
     - 2
     - 13 ps into two sampling nodes
   * - rx_deser ck3 and ck1p5 complements
     - 2 and 5
     - 6 ps, keeps the overlap of the two phases short
   * - clk_div input stages
     - 1
     - minimum
   * - clk_div evaluation stages
     - 2
     - 12 ps to 14 ps into the output stage
   * - clk_div output stages of half, quarter and retimed_quarter
     - 4
     - 13 ps to 14 ps into the buffer, the next flop and the copy's input
   * - clk_div output stage of retimed_half
     - 3
     - 14 ps into the ck3_0 buffer and the clock of retimed_quarter
   * - clk_div ck3_0 and ck3_1 buffers
     - 3
     - 15 ps slew into three deserialisers
   * - clk_div ck1p5_1 and ck1p5_0 buffers
     - 8 and 11
     - 15 ps slew into three deserialisers and, for ck1p5_0, the word clock

.. list-table:: Device counts
   :header-rows: 1

   * - cell
     - transistors
     - budget
   * - clk_div
     - 44
     - 48, the budget of the two 24-device dividers it replaces
   * - rx_deser
     - 50
     - 36

rx_deser is over its budget by 14 (see the note on the deserialiser device budget).

Results
-------

Every figure below comes from the schematic (transistor netlist, pre-layout), from runs of commit 0e92e83 with the
nominal wire load, produced by

``python3 -m breakoutdq.deck benches/blocks/rx_deser.sp --corner <corner> --work build/blocks/<corner>/rx_deser``

or the same command on ``benches/blocks/clk_div.sp``, at the corner of its column. Both decks are written by
``python3 benches/blocks/rx_deser_check.py --write-decks``, and the same script reads the waveforms back at the end
of each run. Both benches start from power-up, with every node at 0 V except the state nodes of the dividers. The
CPU seconds are those of the ngspice process alone, on one thread. The doubled wire load has not been run on this
cell yet.

The deserialiser bench has one clk_div whose copied side (ck3_0 and ck1p5_0, on the bench's ck through the cell's
ckb port) drives three deserialisers and the 2 fF word clock, while the counter's side drives three
deserialisers' clock pins as capacitors. One deserialiser receives 132 decisions of PRBS7 at the nominal time. The other two
receive alternating decisions whose q edges drift by 1 ps per decision, one later from 40 ps to 170 ps after the
slicer edge and one earlier to -90 ps. The first wrong decision of each sampling flop on the late stream gives its
setup margin, which is how far past 45 ps the edge had moved while that flop still decided right. The early stream
gives the hold margin the same way, counted from 20 ps. The odd flop is tested every two decisions and the two
ck1p5 samplers every four, so the margins are good to 2 ps and 4 ps. Bit errors count the PRBS7 stream and any
wrong decision on the drifting streams while their edges were still between 20 ps and 45 ps.

.. list-table:: rx_deser bench, margins in ps
   :header-rows: 1

   * - corner
     - tt
     - ss
     - ff
   * - bit errors
     - 0
     - 0
     - 0
   * - setup, odd flop
     - 40.7
     - 38.9
     - 44.1
   * - hold, odd flop
     - 96.7
     - 94.4
     - 98.8
   * - setup, d1_sample
     - 72.3
     - 84.7
     - 68.3
   * - hold, d1_sample
     - 62.4
     - 50.1
     - 70.9
   * - setup, d3_master
     - 66.3
     - 74.7
     - 58.3
   * - hold, d3_master
     - 76.3
     - 68.1
     - 76.8
   * - d after ck1p5 rises
     - 14.0
     - 21.4
     - 9.7
   * - spread of the four d
     - 2.0
     - 3.7
     - 1.3
   * - slicer edge to d0
     - 639
     - 659
     - 626
   * - slicer edge to d3
     - 139
     - 159
     - 126
   * - q capacitance (fF)
     - 0.23
     - 0.2
     - 0.27
   * - power, PRBS7 (uW)
     - 6.1
     - 5.6
     - 6.8
   * - CPU s
     - 253
     - 261
     - 281

The smallest margin is the setup of the odd flop, 38.9 ps at ss. Against the former divider at the same corner
every margin moved by 2.4 ps or less, except the setup of the odd flop at ff, which gained 3.7 ps, since the
copied side keeps the former ripple delays.

Inside the deserialiser we also measured, on the PRBS7 stream, the time from each closing clock edge to the first
move of the data behind it. The transfers between the ck3 and ck1p5 sides (``d2_master`` and ``d0_sample``
closing on ``odd``) keep 150 ps to 169 ps on either side. The smallest windows are the master-to-slave transfers
that open one latch on the edge that closes the next, from 10.1 ps at ff to 18.1 ps at ss. They are larger than
the delay of the local clock inverters, which the sizing puts at 4 ps to 6 ps.

The divider bench runs 16 cells, one from each combination of the states of ``half``, ``quarter``,
``retimed_half`` and ``retimed_quarter`` (set by ``.ic``). Cell 0 drives three deserialisers on each side and the
2 fF word clock on ck1p5_0, and the others drive the same clock pins as capacitors (their gate capacitance fully
on at tt, 1.1 fF on each ck3 and 4.3 fF on each ck1p5). ck and ckb come from complementary sources through kit
inverters. They run ten periods, miss one pulse, run eight periods, hold one phase for one and a half periods,
run eight periods, hold the other for one and a half periods and run eight more. A slip is any ck1p5 period that
does not hold exactly four rising edges of its own clock (ck or ckb), or any ck3 half period that does not hold
exactly one, counted from power-up on the side on ck and from one ck1p5 period in on the copied side, which holds
its power-up state until its first ckb edges. The phase check takes every edge of ck3_1 and ck1p5_1 from one
ck1p5 period in and requires exactly one rising edge of ck since the last edge of ck3_0 or ck1p5_0 in the same
direction. That holds through the missing pulse and the long phases, and fails for a pair that starts one to
three ck periods apart, as the former dividers could. Delays are from the rising edge of a side's own clock to
the output edge at half supply, on cell 0, and the offsets are between output edges at half supply where no
clock edge was missing.

.. list-table:: clk_div bench, delays in ps
   :header-rows: 1

   * - corner
     - tt
     - ss
     - ff
   * - initial states run
     - 16
     - 16
     - 16
   * - slips
     - 0
     - 0
     - 0
   * - phase errors, edges checked
     - 0, 768
     - 0, 768
     - 0, 768
   * - ck1p5_1 after ck1p5_0, mean (least, most)
     - 82.7 (82.2, 83.1)
     - 81.6 (80.7, 82.3)
     - 83.3 (83.2, 83.5)
   * - ck3_1 after ck3_0, mean (least, most)
     - 83.5 (82.7, 84.1)
     - 83.5 (82.6, 84.3)
     - 83.6 (82.8, 84.1)
   * - ck3 delay, mean and worst
     - 19.6, 24.9
     - 25.4, 32.6
     - 16.2, 20.4
   * - ck1p5 delay, mean and worst
     - 40.5, 46.3
     - 53.3, 61.5
     - 33.3, 37.4
   * - skew ck1p5 after ck3, mean and worst
     - 16.1, 22.1
     - 21.3, 29.7
     - 13.3, 17.6
   * - ck and ckb capacitance (fF)
     - 0.36, 0.34
     - 0.31, 0.29
     - 0.42, 0.40
   * - power of the cell (uW)
     - 27.2
     - 23.3
     - 32.0
   * - CPU s
     - 429
     - 427
     - 450

The second interleave's word clock, ck1p5_1, rises 82.7 ps after ck1p5_0 at typical, 81.6 ps at ss and 83.3 ps
at ff, within 1.7 ps of one UI. This is the delay of interleave 1's bits after interleave 0's at the logic's
input, on top of rx_deser's clock-to-output, and the flow's input constraints carry it.

The lane bench at tt (``python3 benches/pin.py lane --corner tt`` on commit 3e817fd, schematic) reads all 24 bits
at each rising edge of ck1p5_0, as the logic does. There ck1p5_1 rose 82.0 ps to 83.7 ps after ck1p5_0 over the
23 words after the forwarded clock started (the lane writes its waveforms every 2 ps), and the PRBS7 compare found
0 errors in 254 bits.

At typical the six deserialisers of a pin take 37 uW with PRBS7 data and the divider 27 uW (the two former
dividers took 29 uW), against limits of 1.0 mW and 0.4 mW. The divider's power includes driving the clock pins of
the six deserialisers and the word clock.

At typical the deserialiser bench took 253 CPU seconds for 24.6 ns, against 208 with the former divider, and the
divider bench 429 CPU seconds for 6.6 ns, against 174 for the four former dividers. The divider bench now
simulates 16 cells and six deserialisers where it had four dividers and twelve deserialisers.

We ran the three corners with the nominal wire load. We did not run the doubled wire load, device mismatch,
supply noise, clock jitter or duty-cycle error on ck or ckb on this cell, and the only parasitics are the
estimated wire loads.
