Strobe delay line
=================

strobe_dly sits between clk_rx and clk_buf and moves the slicer sampling point across the eye. It delays the
6 GHz forwarded clock by one of 64 settings: eight taps of a resistively loaded inverter chain, picked by a tree
of pass gates, and eight steps of varactor load in a two-stage fine cell behind the tree. The code comes from the
logic at 750 MHz in Gray code with no timing relation to the clock, so the block retimes it on its own delayed
clock and switches the tap only while the old and the new tap are at the same level. The logic walks the code
one step at a time, so one port bit changes a step. The cell has 186 transistors.

.. list-table:: Ports of ``strobe_dly``
   :header-rows: 1

   * - port
     - direction
     - description
   * - ``ck_in``
     - in
     - 6 GHz clock from clk_rx, full swing; loads it with one 24/24 inverter
   * - ``c5`` .. ``c0``
     - in
     - strobe code in Gray code, ``c5`` the MSB; static between steps, no timing relation to ck_in
   * - ``ck_out``
     - out
     - delayed clock to clk_buf, same polarity as ck_in; 6/6 output stage
   * - ``vdd``, ``vss``
     - supply
     -

The delay grows with the code n at every corner, and the port carries its Gray code n xor (n >> 1), as the
logic's walk sends it. The model, the training and the benches' tables all count in n, and a deck converts
only at the port (``lane.gray``). The top three Gray bits are the Gray code of the tap, so ``c5`` .. ``c3``
pick the tap directly, and the binary fine code (n mod 8) is decoded inside the cell. The delay of code n is
roughly the tap delay of n // 8 plus (n mod 8) fine steps. For example code 21 goes out as 011111: tap 2
(Gray 011) and fine step 5. We chose eight taps of eight
steps over sixteen of four because the tap tree and the retiming for sixteen taps would not fit in the budget,
and a tap step of about 16 ps at ss still leaves a window in every half period where two adjacent taps agree
(see Switching).

Tap chain
---------

The chain is sixteen slvt inverters, 36/36 except the first, which is 24/24. Each one drives the next through a
920 Ohm resistor, and a tap is taken after every second inverter, at the inverter output (``tap0`` .. ``tap7``).
A pair of equal stages delays a rising and a falling edge by the same amount, so the taps keep the duty cycle of
ck_in. The resistor sets most of the tap step with the gate capacitance of the next stage. That product changes
little from ss to ff, because the gates are larger at ff while the resistors are smaller, so the tap step is
16.3 ps at ss and 12.6 ps at ff. A chain of plain inverters would differ by a factor of 1.7 and lose the range
at ff.

The stages are large (36 fins) because every tap carries part of the tree, and how much depends on the Gray
state of the selects. With 6-fin stages that load moved the taps ahead of the selected one by up to 1.5 ps and
the duty cycle with them. What remains shows up at the tap boundaries. Where the middle or root select flips,
the old tap keeps the leaf node (and the middle node) on it, so that step comes out longer than one where only
the leaves switch. At ss the seven boundary steps run from 0.5 ps (7 to 8 and 39 to 40) to 1.9 ps (47 to 48).
With 24-fin stages they ran from 0.5 to 2.4 ps. The stage size also keeps the 0.15 fF of wire on each node
small beside the gate load. Doubled wire adds 0.57 ps to the tap step at ss, and so to every boundary step,
where the 24-fin chain gained 0.85 ps and reached 3.2 ps (failure note "Strobe step over 3 ps with doubled
wire").

The odd nodes (``h0`` .. ``h7``) each carry 0.9 fF to stand in for the leaf pass gate on the even nodes, so the
two stages of a pair stay matched and the duty cycle does not drift along the chain. A tail inverter after
``tap7`` gives the last tap the same load as the others. The first inverter stays at 24 fins, so ck_in keeps
the load that clk_rx was sized for.

The first inverter has a 685 Ohm resistor in its pull-down. It delays every falling edge at ``h0``, and so every
rising edge at ck_out, by the same amount at every corner, and centres the high time of ck_out on that of ck_in
(see Code sweep). It also takes up the offset of the first pair, whose stages differ in size.

Tap tree
--------

The tree has three levels of pass-gate muxes, 3 nmos and 6 pmos fins each. The wide pmos makes a rising and a
falling edge take the same time through the tree at ss, where the pmos is weakest. The leaves switch on ``g0``,
the middle on ``g1`` and the root on ``g2``, which are the retimed ``c5``, ``c4`` and ``c3``. The taps go to
the leaves in Gray order:

.. list-table:: Tap at each select state
   :header-rows: 1

   * - g2 g1 g0
     - 000
     - 001
     - 011
     - 010
     - 110
     - 111
     - 101
     - 100
   * - tap
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7

An adjacent coarse step flips one select, and the one mux that switches swaps two subtrees which already carry
the old and the new tap. The other muxes keep their inputs, so nothing else reaches the output while the tap
changes. With binary selects a step such as 3 to 4 would switch every level at once and pass the output through
tap 0 or tap 7 on the way.

Fine cell
---------

The tree output ``mux`` drives ``k1`` (a 1/1 inverter), and ``k1`` drives two matched 3/3 inverters whose outputs
``fa`` and ``fb`` carry the fine loads. Each node has three pmos varactors of 8, 16 and 32 fins, gate on the node
and source and drain on ``f0``, ``f1`` and ``f2``. With its source and drain at vdd a varactor inverts over most of
the swing and adds its gate charge. With them at vss it keeps only its overlap. One fine step is therefore one
8-fin unit on both nodes, 2.1 ps at ss and 1.7 ps at ff. The loads sit on two nodes that move in opposite
directions, so a rising and a falling clock edge each meet one node going up and one going down, and the
varactors' dependence on voltage cancels between them. ``fb`` drives the 6/6 output stage and the fine
window's gate (2/4 fins, see Switching). ``fa`` carries a copy of that gate, whose output ``fd`` drives nothing,
so the extra load on ``fb`` has its twin on ``fa`` at every corner and voltage.

The fine step and the tap step track well between corners (2.14 and 16.3 ps at ss, 1.66 and 12.6 ps at ff), so
the steps at the tap boundaries stay positive at ff, where only monotonicity is asked for.

Switching
---------

Every code bit passes a master latch and a slave latch, each a transfer gate followed by an inverter, so all six
bits are sampled at one moment and applied together.

#. The masters are open in the low phase of the delayed clock, from ``k3`` rising until ck_out falls, and hold the
   code from then on.
#. The coarse selects take the held ``c5`` .. ``c3`` as they are. The binary fine bits are decoded from the
   held master outputs by a chain of transfer-gate xor gates (b3 = c5 xor c4 xor c3, then b2 = b3 xor c2,
   b1 = b2 xor c1 and b0 = b1 xor c0), with an inverter after each stage for the next stage's gates. The chain
   has half a period between the master close and the fine window to settle. A step such as 31 to 32 flips
   one port bit but all three fine bits, and the ripple down the chain is over before a fine slave opens.
#. The coarse slaves are open early in the high phase, from ``k1`` falling to ``k2`` falling. The selects change
   about 15 ps after ``mux`` rises at ss. Both select polarities come from inverters.
#. The fine slaves are open later in the high phase, from ``fb`` falling to ``k1`` rising, after the fine cell
   has settled from the rising edge. The varactor lines then switch before the next falling edge reaches ``fa``.

So the rising edge of a period runs entirely on the old code and the next falling edge on the new one. The tap
switch falls in the window where two adjacent taps are both high: at ss the new tap rises one tap step (16 ps)
after the old one and both stay high for another 60 ps, and the select change lands about 30 ps after the old
tap's rise. The logic must hold each code for at least two clock periods.

A step in either direction loses no edge. A step down across a tap or middle boundary can move the edges of the
next period by more than one step and shorten one high or low time of ck_out (to 64.7 ps at ss in the code sweep
at wire = 1), more when the code changes just before the masters close, so the strobe code must not move while
data is being received. Training's scans count errors only once the walk has arrived, with a fresh checker lock.
The first-period error of the code sweep (up to 2.36 ps at ss) was read at one phase of the code change against
the clock only.

A jump inside one tap only changes varactor loads and moves one edge. A jump that flips more than one select,
or moves the tap by two or more, is not glitch-free: at ss two taps 32 ps apart are no longer both high when the
select changes, and ck_out can show a short pulse or lose an edge for one period before it settles to the new
delay. The logic never jumps, because it walks every move in Gray steps.

A code change can land on the master closing edge (ck_out falling), since the code has no timing relation to the
clock. With the Gray port only one master sees the change, so it holds either the old or the new code, and
both are adjacent. A master that is still undecided when the slaves open can put a middle level on one select
or fine line for that period, as in any synchroniser.

Sizes
-----

``python3 sizing/strobe_dly.py`` derives the varactor unit and the chain resistor from the delay and
gm/ID tables, with factors fitted to the blocks bench's walk at wire 1 and 2, and ``--check`` compares the cell
with it. The resistor is the largest whose pair delay, less seven fine steps and plus 0.7 ps for a middle or
root boundary, keeps the step at ss with doubled wire at 2.5 ps. Its floor is the least that keeps the shortest
boundary step at ff above 0.2 ps (899 Ohm).

.. list-table:: Sizes (fins are nmos/pmos)
   :header-rows: 1

   * - element
     - size
     - reason
   * - first chain inverter
     - 24/24 slvt
     - the ck_in load that clk_rx was sized for
   * - other chain inverters and tail (16)
     - 36/36 slvt
     - tree state and wire small beside the stage load
   * - chain resistors (16)
     - 920 Ohm
     - predicted largest step 2.5 ps at ss with doubled wire, at least 899 Ohm for a shortest step of 0.2 ps at ff
   * - odd-node caps (8)
     - 0.9 fF
     - match the leaf pass gate on the even node
   * - duty trim
     - 685 Ohm in the first pull-down
     - centres the duty error between tt and ff
   * - tree pass gates (14)
     - 3 n, 6 p slvt
     - tree in about 15 ps at ss, rise and fall matched
   * - k1, k2, k3
     - 1/1, 2/2, 1/1
     - k1 drives the fine cell with an edge that balances its duty residue over the corners
   * - fine inverters ``fa``, ``fb``
     - 3/3 slvt
     - an 8-fin varactor unit then gives 2.1 ps at ss
   * - varactors
     - 8, 16, 32 fins on each node
     - binary weights of the fine code
   * - output stage
     - 6/6 slvt
     - clk_buf input with edges under 10 ps at ss
   * - copy of the fine window gate on ``fa``
     - 2/4 slvt
     - the same gate as the fine window puts on ``fb``
   * - masters, slaves, decoder xor gates
     - lvt transfer gates, 1 fin
     - low leakage on held nodes
   * - master inverters, true-polarity copies, decoder inverters ``x54b`` and ``b3b``
     - 1/1 lvt
     - drive pass-gate data and gates only
   * - decoder inverters ``b2b``, ``b1b``
     - 4/4, 2/2 lvt
     - drive the fine slaves of weight 4 and 2, as the master inverters did before the decoder
   * - varactor drivers
     - 2/2, 4/4, 8/8
     - one per weight, settle before the next edge

.. list-table:: Transistors
   :header-rows: 1

   * - part
     - count
   * - tap chain and tail
     - 34
   * - tap tree
     - 28
   * - masters, true-polarity inverters, Gray to binary decoder
     - 62
   * - coarse slaves and select drivers
     - 18
   * - fine slaves and varactor drivers
     - 12
   * - clocks and windows
     - 18
   * - fine cell, varactors, output stage, fine window copy
     - 14
   * - total
     - 186

Code sweep
----------

The bench ``benches/blocks/strobe_dly_codes.sp`` is one transient of the cell from the schematic (transistor
netlist, pre-layout). ck_in comes from INVx3 driven through 50 Ohm by a 6 GHz pulse with 15 ps edges, the Gray
code bits from PWL sources through 50 Ohm with 15 ps edges (20 to 80 %), and ck_out drives clk_buf with its own
load of six 1.2 fF slicer inputs. The code walks from 0 to 63 holding each code two periods, then back to 0 at
one period a code.
Each change is timed half a period away from the master closing edge at every corner. The up-sweep figures
come from the second period of each code. The down sweep is there for the first-period behaviour and the runt
count. The deck is written and run, and the figures printed, by

``python benches/blocks/strobe_dly_codes.py --corner CORNER [--wire 2]``

with the run folder ``build/strobe_dly/codes_CORNER[_wire2]`` and a per-code table ``strobe_dly_codes.csv`` in it.
Delays are ck_in to ck_out at vdd/2, rising to rising. The duty error is the fall delay minus the rise delay,
which is the high time of ck_out minus that of ck_in.

The table below is the present cell (36-fin chain at 920 Ohm, trim 685 Ohm, commit 09c07b4), each figure with
the 24-fin chain at 1.27 kOhm and 805 Ohm (cells of c69f745) after it. Both columns were run in the same
worktree on a machine with other simulations, from the schematic, by ``strobe_dly_codes.py --corner CORNER
[--wire 2]``. The 24-fin figures at tt with wire 1 are the earlier run described after the table, and the
24-fin figures at ff with wire 2 come from the same deck with the old cell included instead.

.. list-table:: Code sweep, schematic, 36-fin chain (24-fin chain)
   :header-rows: 1

   * - figure
     - ss, wire 1
     - tt, wire 1
     - ff, wire 1
     - ss, wire 2
     - tt, wire 2
     - ff, wire 2
   * - largest step (ps)
     - 2.47 (2.58)
     - 2.30 (2.55)
     - 2.31 (2.29)
     - 2.47 (3.25)
     - 2.40 (2.92)
     - 2.00 (2.05)
   * - smallest step (ps)
     - 0.82 (0.83)
     - 1.09 (0.84)
     - 0.36 (0.11)
     - 1.34 (1.58)
     - 1.43 (1.47)
     - 0.93 (0.86)
   * - range (ps)
     - 128.0 (129.7)
     - 109.1 (109.3)
     - 98.4 (98.5)
     - 132.1 (135.6)
     - 112.0 (113.7)
     - 101.4 (101.9)
   * - delay at code 0 (ps)
     - 88.5 (88.6)
     - 68.8 (68.7)
     - 57.4 (57.0)
     - 95.7 (96.1)
     - 74.3 (74.4)
     - 61.2 (61.0)
   * - worst duty error (ps)
     - 1.09 (1.07)
     - 1.11 (1.08)
     - 1.08 (1.01)
     - 1.38 (1.02)
     - 1.23 (1.08)
     - 1.03 (0.91)
   * - first-period error on the way down (ps)
     - 2.36 (2.36)
     - 0.49 (0.45)
     - 0.43 (0.57)
     - 16.9 (17.1)
     - 11.9 (9.4)
     - 4.95 (4.94)
   * - runts and missing edges
     - 0 (0)
     - 0 (0)
     - 0 (0)
     - 2 (2)
     - 0 (0)
     - 0 (0)
   * - power at code 63 (uW)
     - 529 (391)
     - 611 (449)
     - 785 (573)
     - 551 (414)
     - 634 (473)
     - 812 (597)
   * - bench CPU (s)
     - 123 (103)
     - 106 (134)
     - 103 (107)
     - 119 (103)
     - 125 (112)
     - 131 (111)

The wider chain brings the largest step with doubled wire under 3 ps at ss and tt and lifts the smallest step
at ff from 0.11 to 0.36 ps. It costs about 36 % more power in the block (0.16 mW at tt). The worst duty error
grew by 0.02 to 0.07 ps with wire 1 and by 0.12 to 0.36 ps with doubled wire, because the first pair (24 into
36 fins) moves ss and tt about 0.3 ps against ff, and one trim resistor can only centre them together.
With wire 1 the first-period error is 0.04 ps worse at tt, the same at ss and better at ff. With doubled wire it
is still set by the short pulse after a step down across a tap boundary (failure note "Strobe short pulse on a
step down with doubled wire"). The wider chain leaves it as it was at ss and ff and grows it from 9.4 to
11.9 ps at tt.


With the 24-fin chain, the Gray port and its decoder the sweep was run at tt (``build/strobe_dly/codes_tt``, 134 CPU seconds on a
loaded machine): largest step 2.55 ps, range 109.3 ps, delay at code 0 68.7 ps, worst duty error 1.08 ps,
monotonic, no runts, first-period error 0.45 ps, smallest step 0.84 ps, capture margin 64.0 ps, 449 uW at
code 63. The binary-port cell gave 2.57 ps, 109.2 ps, 67.9 ps, 1.24 ps and 447 uW in the table below, with
15 ps code edges from 0 to 100 %. At ss (102 CPU s) the Gray-port cell gave 2.58 ps, 129.7 ps, 88.6 ps,
1.07 ps, monotonic, no runts and 391 uW, against 2.59 ps, 129.6 ps, 88.0 ps, 0.94 ps and 392 uW for the
binary port after the fine window copy. At ff (122 CPU s) it gave 2.29 ps, 98.5 ps, 57.0 ps, 1.01 ps,
monotonic, no runts and 573 uW. The worst duty error is now a little over 1 ps at all three corners, and
the decoder was not traced as its cause.

The two tables below come from the binary-port cell as it was before the fine window copy replaced a 0.3 fF capacitor on
``fa``, with 0.3 fF of trim in clk_buf. After both changes the sweep was rerun at ss only (97 CPU seconds):
largest step 2.59 ps, range 129.6 ps, delay at code 0 88.0 ps, worst duty error 0.94 ps, monotonic, no
runts, 392 uW at code 63. The other columns were not rerun.

.. list-table:: Code sweep, schematic, wire = 1
   :header-rows: 1

   * - figure
     - ss
     - tt
     - ff
     - limit
   * - largest step (ps)
     - 2.68
     - 2.57
     - 2.05
     - 3 at ss
   * - range, code 0 to 63 (ps)
     - 129.5
     - 109.2
     - 98.3
     - 84 at ff
   * - delay at code 0 (ps)
     - 88.1
     - 67.9
     - 55.8
     -
   * - worst duty error (ps)
     - 0.90
     - 1.24
     - 0.99
     - 1
   * - monotonic
     - yes
     - yes
     - yes
     -
   * - runts and missing edges
     - 0
     - 0
     - 0
     - 0
   * - narrowest ck_out pulse (ps)
     - 64.7
     - 79.0
     - 79.7
     -
   * - power at code 63 (uW)
     - 389
     - 447
     - 568
     - 1800 at tt
   * - bench CPU (s)
     - 87
     - 93
     - 114
     - 60 at ss

.. list-table:: Code sweep, schematic, wire = 2
   :header-rows: 1

   * - figure
     - ss
     - ff
     - shift from wire = 1
   * - largest step (ps)
     - 3.36
     - 1.97
     - +0.68 at ss
   * - range (ps)
     - 135.5
     - 101.7
     - +3.4 at ff
   * - worst duty error (ps)
     - 0.83
     - 0.86
     -
   * - runts
     - 1
     - 1
     -

The step is smallest inside a tap (2.0 to 2.3 ps at ss) and largest where the root or a middle select flips,
because the old tap then keeps part of the tree on it. The steps across ``g0`` boundaries run 0.9 to 1.2 ps at
ss and the ones across ``g1`` and ``g2`` 2.0 to 2.7 ps. The ff sweep has its smallest step, 0.15 ps, across a
tap boundary.

The tt run did not meet the duty limit: the fine-7 codes of taps 2 and 6 reach 0.95 and 1.24 ps, while the
lowest values are -0.90 ps at ss and -0.99 ps at ff. The fine cell leaves a duty residue that grows with the
fine code, negative at ss and positive at tt and ff, and no trim centres all three at once. With doubled wire the
one-period transient after a step down across a tap boundary grows to 16 ps at ss and leaves one 54 ps pulse at
ss and one 50 ps pulse at ff. At wire = 1 the narrowest pulse is 64.7 ps. The bench runs one and a half to two
times the 60 s asked of it, because 156 devices over 195 clock periods need about 53000 Newton iterations at
3 ps steps (52645 at ss). The figures above were taken on a machine running other simulations. What was not
run: the sweep at tt with doubled wire and mismatch. The full-range walk that counts edges is part of the
blocks bench (below).

Blocks bench
------------

The blocks bench walks the code with the clock running, with the strobe line driving clk_buf, both dividers
and 2.1 fF for each output's three slicer clock pins. It prints the largest step, the range, whether every
step is positive and the divider slips. The first table is from the binary-port cell, when the bench stepped
the code up only, two periods a code. Its figures are from the schematic, by
``benches/pin.py blocks --corner CORNER``, whose run folder ``build/pin/CORNER/blocks`` holds the sweep. The
column before the change is the README's sign-off run at ss and the same sweep on a copy of the earlier cells at
ff (``build/baseline``).

.. list-table:: Strobe sweep of the blocks bench, schematic, wire = 1
   :header-rows: 1

   * - figure
     - ss, capacitor
     - ss, gate copy
     - ff, capacitor
     - ff, gate copy
     - limit
   * - largest step (ps)
     - 2.61
     - 2.53
     - 8.27
     - 8.40
     - 3 at ss
   * - range (ps)
     - 128.2
     - 128.3
     - 98.8
     - 98.8
     - 84 at ff
   * - monotonic
     - not in the README
     - yes
     - no
     - no
     - yes
   * - divider slips
     - 0
     - 0
     - 0
     - 0
     - 0
   * - bench CPU (s)
     -
     - 137
     - 120 (sweep alone)
     - 141
     -

The step and range rows hold with the gate copy. At ff the first five codes of the sweep are wrong with and
without the change, and every later step is positive (failure note "Strobe sweep at ff not monotonic over the
first codes"). The ff step is not a row. The bench CPU includes the driver part of the blocks bench.

Gray walk
~~~~~~~~~

The sweep is now the logic's own walk over the whole range: code 0 to 63 and back to 0, one Gray step at a
time with the clock running, each port bit from its own INVx1 whose input a PWL source with 15 ps edges (20 to
80 %) drives. It holds each code four periods on the way up and reads the code's delay from the fourth period.
A change that lands just after the masters close first acts two periods later, and the first period on a new
code can still carry the varactor kick (failure note "Strobe sweep read before the code was applied"). On the
way down it holds each code two periods, the least the cell allows. Over the whole walk it counts the rising edges of ck_s and ckb_s between the same phase after the first
and the last input edge, where the code is 0, and checks every gap between them. A gap of two periods is a
lost edge and a gap under half a period an extra one. Either fails the bench, and the walk's note line gives
the count, for example ``640 slicer-clock edges, 0 lost, 0 extra``.

The table below is the present cell (commit 09c07b4), with the figures of the last clean CI run on the cells of
c69f745 (24-fin chain) after each. The walk was run alone, through the same ``blocks.strobe_sweep`` that
``benches/pin.py blocks`` calls, by a short driver outside the project (run folders ``build/walk/a2_CORNER_wWIRE``),
one ngspice thread a run and two runs at a time on a machine with other simulations. Every run counted 768
slicer-clock edges with none lost or extra, and the dividers did not slip.

.. list-table:: Gray walk, schematic, 36-fin chain (24-fin chain, CI)
   :header-rows: 1

   * - figure
     - ss, wire 1
     - tt, wire 1
     - ff, wire 1
     - ss, wire 2
     - tt, wire 2
     - ff, wire 2
     - limit
   * - largest step (ps)
     - 2.24 (2.37)
     - 2.15 (2.39)
     - 1.79 (1.77)
     - 2.46 (3.21)
     - 2.58 (3.07)
     - 1.81 (1.91)
     - 3 at ss
   * - smallest step (ps)
     - 0.51 (0.52)
     - 0.88 (0.79)
     - 0.43 (0.09)
     - 0.94 (1.16)
     - 1.22 (1.36)
     - 0.68 (0.65)
     - above 0
   * - range (ps)
     - 128.8 (130.5)
     - 109.8 (110.1)
     - 99.6 (98.7)
     - 132.8 (136.5)
     - 113.0 (114.8)
     - 102.4 (102.9)
     - 84 at ff
   * - walk CPU (s)
     - 435
     - 438
     - 391
     - 362
     - 449
     - 441
     -

The whole blocks bench, ``benches/pin.py blocks --corner ss --wire 2`` and ``--corner ff`` on the cells of 09c07b4
(later commits change only comments in the cell), gave the same walk figures: 2.46 ps, 132.8 ps and monotonic at
ss with doubled wire, 1.79 ps, 99.6 ps and monotonic at ff, 768 edges with none lost or extra and no divider slip.
In both runs the logic's training on the model completed (strobe codes 16 and 18), and the runs took 1189 and 1191
CPU s, the walk 422 and 427 of them.

At ss with doubled wire the largest step is now the boundary 47 to 48 (2.46 ps), and at tt the boundary 31
to 32 (2.58 ps). With wire 1 the largest steps at ss and ff lie inside a tap. The walk takes 360 to 450 CPU s
against 340 before, partly from the load on the machine.

.. list-table:: Gray walk in the blocks bench, schematic, wire = 1
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit
   * - largest step (ps)
     - 2.39
     - 2.37
     - 1.77
     - 3 at ss
   * - range (ps)
     - 110.1
     - 130.5
     - 98.7
     - 84 at ff
   * - monotonic
     - yes
     - yes
     - yes
     - yes
   * - divider slips
     - 0
     - 0
     - 0
     - 0
   * - slicer-clock edges, lost and extra
     - 768, 0, 0
     - 768, 0, 0
     - 768, 0, 0
     - no loss
   * - walk CPU (s)
     - 340
     - 335
     - 351
     -
   * - same day, binary port, two periods up only
     - 2.38, 108.4, yes
     - 2.53, 128.3, yes
     - 8.40, 98.8, no
     -

The tt and ss columns come from ``benches/pin.py blocks --corner CORNER`` on commit b7a03d1, run folders
``build/pin/CORNER/blocks``, and the ff column from the same sweep run alone (``build/pin/ff_sweep/blocks``).
All ran on a machine with other simulations. The last row is the lane runs of the binary-port cell made the
same day on the main branch: step, range and monotonic. At ff the longer dwell removes the false steps of the
first codes. At tt and ss the range grows by one fine step (108.4 to 110.1 ps, 128.3 to 130.5 ps) because
code 63 was read a period early as well.

Two earlier versions of the walk ran on the way to this one, with 0 lost and 0 extra edges at every corner.
With two periods a code both ways (512 edges) the steps were 2.38, 2.45 and 3.43 ps at tt, ss and ff, ff not
monotonic, and the walk cost 220, 288 and 263 CPU s. With three periods up (640 edges) they were 2.38, 3.29
and 1.77 ps, all monotonic, at 320, 312 and 353 CPU s. The 3.29 ps at ss was the varactor kick on a first
period, as the failure note explains.
