Receive divider and deserialiser
================================

At the back of the receiver, six slicers decide the PAM-4 symbols, three thresholds on each of the two
half-rate interleaves. Each slicer makes one decision every 166.7 ps and holds it on its output q. An rx_deser
per slicer collects four consecutive decisions of q and hands them to the logic as d0 to d3 once every 666.7 ps,
so the logic receives 24 bits per 1.5 GHz cycle. The deserialisers run on ck3 (3 GHz) and ck1p5 (1.5 GHz) from a
clk_div. Two dividers serve the pin. The one clocked by CKB drives the three deserialisers of interleave 0, and
the one clocked by CK drives those of interleave 1. Each divider's rising edge therefore comes half a period
after the edge that made its slicers' decisions, close to the middle of the time q is valid.

Both cells are dynamic CMOS with no reset. The divider has 22 transistors and the deserialiser has 50.

Clock divider
-------------

clk_div is a ripple counter of two true single-phase clock (TSPC) toggle flops. The flop ``half`` toggles on every
rising edge of ck and a 3-fin inverter turns it into ck3. The flop ``quarter`` is clocked by ``half`` and a
11-fin inverter turns it into ck1p5. Because a toggle flop has two states and both are part of its count, the
divider starts from any state and cannot slip. A missing ck pulse or a long ck phase only delays the count,
since both flops hold their state dynamically through it. ``quarter`` toggles where ck3 falls, so every
ck1p5 edge follows a falling ck3 edge by one flop delay. That is about 18 ps at typical and is the skew we report.

In the first and last stage of each flop the clocked transistor sits next to the output node. The node inside
the stack then cannot dump its charge into the output while the clock holds the stage off (see the note on
divider stack charge sharing).

.. list-table:: Ports of ``clk_div``
   :header-rows: 1

   * - port
     - direction
     - description
   * - ``ck``
     - in
     - 6 GHz clock from the slicer clock buffer, CKB or CK, 0.31 fF to 0.42 fF
   * - ``ck3``
     - out
     - ck divided by 2, falls where ck1p5 is about to toggle
   * - ``ck1p5``
     - out
     - ck divided by 4, three deserialisers and the 2 fF word clock
   * - ``vdd``, ``vss``
     - supply
     -

Deserialiser
------------

We number the rising edges of the divider's ck as slots. The decision for slot n is made on the rising edge of the
other interleave's clock half a period before, and q holds it from 38 ps before to 103 ps after the slot when q
changes anywhere from 20 ps to 45 ps after its slicer edge. In our bench the source of q changes 30 ps after the
other clock rises, which is 53.3 ps before the slot, and q itself changes about 40 ps after the slicer edge
(43 ps before the slot) once the kit inverter has driven it.

ck3 toggles in every slot. On the slots where it falls, ck1p5 toggles about 18 ps later. We take a slot where
ck1p5 rises as slot 4 of a word, so the word holds the decisions of slots 1 to 4.

* In slots 1 and 3 ck3 rises, and the odd flop closes on q and keeps that decision on the node ``odd`` for two
  slots.
* In slot 2 ck1p5 falls. ``d1_sample`` closes on q and ``d0_sample`` closes on ``odd``, which holds the decision
  of slot 1.
* In slot 4 ck1p5 rises. ``d3_master`` closes on q, ``d2_master`` closes on ``odd`` (slot 3), and ``d1_hold`` and
  ``d0_hold`` close on the two samples from slot 2. The four output gates open on the same edge.

So all four d change together right after ck1p5 rises, 14 ps later at typical and within 2 ps of each other, and
they hold until the next rising edge of ck1p5. d0 holds the earliest decision and d3 the latest. The logic can
capture them on the next rising edge of ck1p5, or on the falling edge in between. For example, if q carries
1, 0, 1, 1 in slots 1 to 4, then d0 to d3 read 1, 0, 1, 1 from just after slot 4 until just after slot 8. The
decision in d0 reaches the logic 639 ps after its slicer edge at typical, and the one in d3 after 139 ps.

Every latch is a transfer gate followed by an inverter, so each gate that drives a later stage is fed by a driven
node. The outputs are transfer gates too. They are driven from an inverter while ck1p5 is high and hold d on the
logic input while it is low. q drives only one inverter, whose output feeds the three sampling gates, and each
clock gets a local complement from its own inverter. The notes on the deserialiser hold node and on
the input capacitance on q explain why.

The odd decisions are sampled on ck3 and moved to the ck1p5 latches one slot later, in the middle of the two
slots for which ``odd`` holds them. Any skew between ck3 and ck1p5 of less than about a third of a slot is therefore harmless,
which is why the ripple divider's skew needs no matching.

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
     - 14 ps into the output stage
   * - clk_div output stages of half and quarter
     - 4
     - 12 ps and 15 ps into the next flop and the buffers
   * - clk_div ck3 and ck1p5 buffers
     - 3 and 11
     - 15 ps slew into three deserialisers and, for ck1p5, the word clock

.. list-table:: Device counts
   :header-rows: 1

   * - cell
     - transistors
     - budget
   * - clk_div
     - 22
     - 24
   * - rx_deser
     - 50
     - 36

rx_deser is over its budget by 14 (see the note on the deserialiser device budget).

Results
-------

Every figure below comes from the schematic (transistor netlist, pre-layout) and was produced by

``python3 -m breakoutdq.deck benches/blocks/rx_deser.sp --corner <corner> --wire <wire> --work build/rx_deser/<corner>_w<wire>``

or the same command on ``benches/blocks/clk_div.sp`` with its run folder under ``build/clk_div``, at the corner
and wire load of its column. Both decks are written by ``python3 benches/blocks/rx_deser_check.py --write-decks``,
and the same script reads the waveforms back at the end of each run. Both benches start from power-up, with every
node at 0 V except the state nodes of the dividers.

The deserialiser bench has one divider loaded by three deserialisers and the 2 fF word clock. One deserialiser
receives 132 decisions of PRBS7 at the nominal time. The other two receive alternating decisions whose q edges
drift by 1 ps per decision, one later from 40 ps to 170 ps after the slicer edge and one earlier to -90 ps. The
first wrong decision of each sampling flop on the late stream gives its setup margin, which is how far past 45 ps
the edge had moved while that flop still decided right. The early stream gives the hold margin the same way,
counted from 20 ps. The odd flop is tested every two decisions and the two ck1p5 samplers every four, so the
margins are good to 2 ps and 4 ps. Bit errors count the PRBS7 stream and any wrong decision on the drifting
streams while their edges were still between 20 ps and 45 ps.

.. list-table:: rx_deser bench, margins in ps
   :header-rows: 1

   * - corner, wire
     - tt, 1
     - ss, 1
     - ff, 1
     - tt, 2
     - ss, 2
     - ff, 2
   * - bit errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - setup, odd flop
     - 40.6
     - 38.9
     - 40.4
     - 37.0
     - 37.3
     - 38.7
   * - hold, odd flop
     - 96.8
     - 96.5
     - 97.2
     - 98.5
     - 99.8
     - 98.8
   * - setup, d1_sample
     - 70.2
     - 82.6
     - 65.9
     - 78.6
     - 91.2
     - 70.3
   * - hold, d1_sample
     - 64.4
     - 52.1
     - 68.6
     - 59.9
     - 43.7
     - 68.2
   * - setup, d3_master
     - 64.2
     - 76.6
     - 59.9
     - 68.6
     - 77.2
     - 60.2
   * - hold, d3_master
     - 74.4
     - 66.1
     - 78.5
     - 74.0
     - 65.7
     - 78.2
   * - d after ck1p5 rises
     - 14.0
     - 21.3
     - 9.7
     - 15.3
     - 23.2
     - 10.6
   * - spread of the four d
     - 2.1
     - 3.6
     - 1.4
     - 2.2
     - 4.0
     - 1.4
   * - slicer edge to d0
     - 639
     - 659
     - 627
     - 645
     - 668
     - 631
   * - slicer edge to d3
     - 139
     - 159
     - 127
     - 145
     - 168
     - 131
   * - q capacitance (fF)
     - 0.23
     - 0.20
     - 0.27
     - 0.23
     - 0.20
     - 0.27
   * - power, PRBS7 (uW)
     - 5.8
     - 5.2
     - 6.7
     - 7.3
     - 6.6
     - 8.3

The smallest margin is the setup of the odd flop, 37.0 ps at typical with the wire doubled. Doubling the wire
takes up to 3.6 ps from the setup margin of the odd flop and up to 8.5 ps from the hold margin of ``d1_sample`` at ss, whose clock
arrives later.

Inside the deserialiser we also measured, on the PRBS7 stream, the time from each closing clock edge to the first
move of the data behind it. The transfers between the ck3 and ck1p5 sides (``d2_master`` and ``d0_sample``
closing on ``odd``) keep 149 ps to 167 ps on either side. The smallest windows are the master-to-slave transfers
that open one latch on the edge that closes the next, from 10.1 ps at ff with the nominal wire to 23.5 ps at ss
with the wire doubled. They are larger than the delay of the local clock inverters, which the sizing puts at
4 ps to 6 ps.

The divider bench runs four dividers from the four states of ``half`` and ``quarter``, each loaded by three
deserialisers and the 2 fF word clock. ck runs ten periods, misses one pulse, runs eight periods, stays high for
one and a half periods, runs eight periods, stays low for one and a half periods and runs eight more. A slip is
any ck1p5 period that does not hold exactly four rising edges of ck, or any ck3 half period that does not hold
exactly one, counted from the first ck1p5 edge after power-up. Delays are from ck rising to the output edge at
half supply.

.. list-table:: clk_div bench, delays in ps
   :header-rows: 1

   * - corner, wire
     - tt, 1
     - ss, 1
     - ff, 1
     - tt, 2
     - ss, 2
     - ff, 2
   * - slips
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ck3 delay, mean and worst
     - 19.2, 24.5
     - 24.9, 32.1
     - 15.9, 20.1
     - 21.8, 28.3
     - 28.6, 37.4
     - 17.8, 22.9
   * - ck1p5 delay, mean and worst
     - 41.9, 47.0
     - 55.5, 62.3
     - 33.9, 37.9
     - 47.6, 53.9
     - 63.5, 72.1
     - 38.1, 43.0
   * - skew ck1p5 after ck3, mean and worst
     - 17.6, 22.5
     - 23.6, 30.2
     - 14.0, 17.9
     - 19.4, 25.6
     - 26.3, 34.7
     - 15.3, 20.1
   * - ck capacitance (fF)
     - 0.36
     - 0.31
     - 0.42
     - 0.36
     - 0.31
     - 0.42
   * - power of one divider (uW)
     - 14.5
     - 12.5
     - 16.7
     - 16.4
     - 14.2
     - 19.5

At typical the six deserialisers of a pin take 35 uW with PRBS7 data and the two dividers 29 uW, against limits
of 1.0 mW and 0.4 mW. A divider's power includes driving the clock pins of its deserialisers and the word clock.

At typical the deserialiser bench took 208 CPU seconds for 24.6 ns and the divider bench 174 CPU seconds for
6.6 ns, each on one ngspice thread.

We ran the three corners with the nominal and the doubled wire load. We did not run device mismatch, supply
noise, clock jitter or duty-cycle error on ck, and the only parasitics are the estimated wire loads. Every
divider carried the 2 fF word clock, although only one per pin drives the logic.
