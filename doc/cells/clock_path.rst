Receive clock path
==================

The DRAM forwards a 6 GHz clock pair beside the data. We terminate it to ground like the data, square it up in
clk_rx into a single-ended, full-swing ck, delay it in strobe_dly to centre the sampling point, and split it in
clk_buf into the complementary slicer clocks ck_s and ckb_s. The two half-rate interleaves sample on the rising
edges of ck_s and of ckb_s, so the time from one to the other is the high time of ck_s. Every picosecond of
duty-cycle error in clk_rx or clk_buf moves one interleave's sampling point against the other's, and both blocks
are built around the duty cycle rather than around delay.

Duty error in this document is the high time of a clock minus half the period (83.33 ps), measured at vdd/2.
Skew is the time from a ck_s edge to the opposite ckb_s edge. clk_rx has 22 transistors and clk_buf has 12,
against budgets of 24 each.

Forwarded clock receiver
------------------------

.. list-table:: Ports of ``clk_rx``
   :header-rows: 1

   * - port
     - direction
     - description
   * - ``fck_p``, ``fck_n``
     - in
     - forwarded clock pair from the pads, each terminated inside by 50 Ohm (times rscale) to vss
   * - ``ck``
     - out
     - full-swing 6 GHz clock to strobe_dly, rising where fck_p - fck_n rises through zero
   * - ``vdd``, ``vss``
     - supply
     -

The transmitter drives each leg from 0 to 0.35 V open circuit through 50 Ohm, and the board takes 3.5 dB off it at
6 GHz. At our pads the pair is nearly sinusoidal, 120 to 140 mV peak differential on a common mode of 80 to 93 mV.
That common mode is too close to ground for an NMOS pair, so the input stage is a PMOS pair (12 fins each) on a
16-fin PMOS tail. The tail mirrors a 4-fin diode that an 8 kOhm resistor to vss sets to 35 uA, and it carries
about 125 uA at tt because its drain sits lower than the diode's. Each drain has 2.5 kOhm to vss, which puts the
drains at 160 mV and gives a gain of about 1.7. Because the reference and the loads are both resistors, rscale
cancels in the drain level.

The drains are not used at their DC level. Each one is coupled through 20 fF onto the gate of a 4/4 slicing
inverter, and a 10 kOhm resistor biases that gate from ``mid``, the output of a replica inverter whose input is
tied to its output. The replica is a copy of the slicer, so ``mid`` is the slicer's own trip point and each slicer
switches where its drain crosses the mean of its swing. The input common mode, the corner and the amplitude all
drop out of the threshold. For example, at ss the drains sit 20 mV lower than at tt and the trip point moves by
11 mV, and neither reaches the slicers' decision.

Each leg then runs through a 4/4 second stage and an 8/8 output stage. Cross-coupled 2/2 keepers between the two
second-stage outputs pull the legs into exact opposition, so a timing error that differs between the legs (for
example from the unequal loads of ck and ckb) is shared out between them. A keeper can only correct the difference
between the legs, so it must trip exactly where the stage it sits on trips. Every inverter in the block is
therefore 1:1, and the keepers sit on the second stage where the edges are already steep (see the note on the
receiver keepers). The output of the complement leg, ``ckb``, drives nothing and is there so that both
second-stage outputs carry the same load.

The coupling has a time constant of 0.2 ns (high-pass corner at 0.8 GHz). 1.8 ns after the forwarded clock
reaches the pads, the duty cycle of ck is within 0.05 ps of its final value, and the slicers must ignore ck
before then. While the clock is stopped the slicers rest at their trip point and draw current (table below),
and ck rests near mid-rail.

.. list-table:: clk_rx operating point with the clock stopped, from the ``op`` at the start of each bench run
   :header-rows: 1

   * - corner
     - tt
     - ss
     - ff
   * - tail current (uA)
     - 124
     - 95
     - 167
   * - gm of one input device (uS)
     - 693
     - 447
     - 963
   * - drain level (mV)
     - 156
     - 137
     - 177
   * - replica trip point (mV)
     - 337
     - 326
     - 351
   * - supply power (uW)
     - 253
     - 183
     - 384

.. list-table:: Sizes of ``clk_rx``
   :header-rows: 1

   * - devices
     - fins or value
     - reason
   * - ``Nref``, ``Rref``
     - 4, 8 kOhm
     - 8.8 uA a fin at 0.42 V, 35 uA from (0.7 - 0.42) V over 8 kOhm
   * - ``Ntail``
     - 16
     - mirror of 4, 140 uA at equal drain voltage
   * - ``Nin_p``, ``Nin_n``
     - 12
     - gm/ID 10.5 at 70 uA a side in the table, 11 at the simulated 62 uA
   * - ``Rload_p``, ``Rload_n``
     - 2.5 kOhm
     - 175 mV drain level at 70 uA, so the pair stays saturated at a 40 mV input common mode
   * - ``Ccouple_p``, ``Ccouple_n``
     - 20 fF
     - 20 times the 0.94 fF slicer input, Miller effect included
   * - ``Rbias_p``, ``Rbias_n``
     - 10 kOhm
     - high-pass at 0.8 GHz, below an eighth of the clock
   * - ``Nrep_n``, ``Nrep_p``
     - 4, 4
     - copy of a slicing inverter
   * - ``Nslice_*``
     - 4, 4
     - same as the second stage, 1:1 like the keepers
   * - ``Ndrive_*``
     - 4, 4
     - FO2 into the output stage
   * - ``Nkeep_*``
     - 2, 2
     - 1/1 left -0.4 ps of duty error at ss, 3/3 added 2 to 3 ps of delay
   * - ``Nout_*``
     - 8, 8
     - 8 ps edges at ss into 2 fF and doubled wire, from the slew table

Slicer clock buffer
-------------------

.. list-table:: Ports of ``clk_buf``
   :header-rows: 1

   * - port
     - direction
     - description
   * - ``ck``
     - in
     - 6 GHz clock from strobe_dly, about 1 fF
   * - ``ck_s``
     - out
     - in phase with ck, three slicer clock pins and one clk_div
   * - ``ckb_s``
     - out
     - complement of ck, three slicer clock pins and one clk_div
   * - ``vdd``, ``vss``
     - supply
     -

clk_buf has two inverter paths from ck. The true path has two stages to ck_s (3/4 fins, then 9/13) and the
complement path has three to ckb_s (3/4, 4/7, then 9/13). Left alone the two-stage path is about 3 ps ahead, so
its middle node ``true1`` also drives a 3/4 dummy inverter and a 0.2 fF trim capacitor. The dummy's gate follows
the process and the capacitor follows cscale, and their trends across the corners cancel (see the note on the
skew across corners). The dummy's output ``spare`` drives nothing.

The slicers sample on the rising edges of ck_s and ckb_s only, so what the two interleaves see is the time from
a ck_s rise to the next ckb_s rise. We call its difference from half a period the rise spacing error. The two
sampling intervals then differ by twice that figure, and the plan's 2 ps budget for the CK/CKB duty error holds
that difference. A slicer's clock pin is a 10/4 inverter whose gate charge grows as the pin rises, so the rising
edges come early and the falling ones late by a different amount on each path, and a capacitor stand-in hides
this. The trim was therefore set with the slicer cells as the load (see the note on uneven rising edges under
slicer load).

Both first stages are 3/4 because ck arrives with 10 to 15 ps edges. There, a trip point 10 mV off vdd/2 moves
the rising and falling edges of ck by about 0.25 ps each in opposite directions, which is a duty error of 0.5 ps
before any stage has switched. Equal currents at vdd/2 want a p/n ratio of 1.4 at tt (1.17 at ss, 1.5 at ff), and
3/4 is the nearest split of 7 fins. The output stages have 13 PMOS fins rather than the 12 that the slew table
asks for, and the middle stage of the complement path is 4/7. Both ratios were set in simulation so that each
path keeps the duty cycle of ck.

.. list-table:: Sizes of ``clk_buf``
   :header-rows: 1

   * - devices
     - fins or value
     - reason
   * - ``Ntrue2_*``, ``Ncomp3_*``
     - 9, 13
     - 10 ps fall and rise at ss into 4.9 fF in the slew table, plus one PMOS fin for the duty cycle
   * - ``Ntrue1_*``, ``Ncomp1_*``
     - 3, 4
     - FO3 into the output stage, split for a trip point near vdd/2
   * - ``Ncomp2_*``
     - 4, 7
     - half the output stage, and 4:7 leaves 0.05 ps of ckb_s duty error at tt where 4:6 leaves 0.9 ps
   * - ``Ndummy_*``
     - 3, 4
     - with the trim cap, the 3 ps that the bench found between the paths at tt
   * - ``Ctrim``
     - 0.2 fF
     - 0.3 fF put the ckb_s rise 1.0 ps early at ss with slicers as the load, none put it 0.9 ps late at ff

Sizing
------

``python3 sizing/clock_path.py`` prints every size of both cells with its reason, and ``--check`` compares them
with the cells and exits with 1 if one differs. The script reads the gm/ID tables for the reference, the input
pair and the gate capacitance, and the unit-inverter delay tables for the output stages. The sizes that could
only be set in simulation (the keepers, the two duty-cycle ratios of clk_buf, the dummy and the trim) are held
in one dictionary in the script, each with the bench result that fixed it. From the delay table the script also
estimates the two clk_buf paths at tt: 11.9 ps for the bare true path, 13.6 ps with the dummy and the trim, and
15.0 ps for the complement path. The table model gives the dummy and the trim 1.7 ps, less than the bench
needed, which is why the balance was set in the bench.

Results
-------

Every figure below comes from the schematic (transistor netlist, pre-layout) and was produced by

``python3 -m breakoutdq.deck benches/blocks/clk_rx.sp --corner <corner> [--wire 2] --work build/clk_rx/<corner>_wire<wire>``

or the same command on ``benches/blocks/clk_buf.sp`` with its run folder under ``build/clk_buf``, at the corner
and wire load of its column.

The clk_rx bench drives each leg from a 50 Ohm source with 18 ps edges through ``board_channel`` of
channel/board.sp, from the DRAM end to the controller end, with the three DQ lines quiet and terminated. Each pad
carries pad_esd, and ck is loaded by 2 fF and its wire because strobe_dly has no cell yet. One run holds nine
transients, every combination of 70 %, 100 % and 130 % amplitude with a common mode of 40 mV, its natural level
or 110 mV. The common mode is set by moving both transmitter legs. Each transient lasts 3 ns, and the duty
error is the mean of two periods measured from 2.3 ns, 1.8 ns after the first edge reaches the pads. The delay
runs from the zero crossing of the pad voltage difference to ck at vdd/2.

.. list-table:: clk_rx bench, duty errors in ps (high time minus 83.33 ps)
   :header-rows: 1

   * - corner, wire
     - tt, 1
     - ss, 1
     - ff, 1
     - tt, 2
     - ss, 2
     - ff, 2
   * - pad swing, differential peak (mV)
     - 133
     - 140
     - 123
     - 133
     - 140
     - 123
   * - pad common mode (mV)
     - 87
     - 93
     - 80
     - 87
     - 93
     - 80
   * - duty error, nominal
     - 0.12
     - 0.00
     - 0.14
     - 0.13
     - 0.02
     - 0.15
   * - at 70 % amplitude
     - 0.11
     - -0.03
     - 0.12
     - 0.13
     - -0.02
     - 0.14
   * - at 130 % amplitude
     - 0.16
     - 0.06
     - 0.17
     - 0.16
     - 0.05
     - 0.18
   * - at 40 mV common mode
     - 0.09
     - -0.01
     - 0.11
     - 0.11
     - 0.02
     - 0.13
   * - at 110 mV common mode
     - 0.14
     - 0.01
     - 0.17
     - 0.14
     - 0.02
     - 0.18
   * - worst of the nine cases
     - 0.16
     - 0.06
     - 0.17
     - 0.16
     - 0.05
     - 0.19
   * - change per 10 % of amplitude
     - 0.009
     - 0.014
     - 0.008
     - 0.004
     - 0.012
     - 0.008
   * - delay, rising ck (ps)
     - 32.6
     - 45.4
     - 24.8
     - 36.1
     - 50.7
     - 27.4
   * - delay, falling ck (ps)
     - 32.7
     - 45.4
     - 24.9
     - 36.3
     - 50.7
     - 27.5
   * - power (uW)
     - 173
     - 133
     - 240
     - 176
     - 136
     - 244

The duty error stays within 0.19 ps at every corner, amplitude, common mode and wire load, against a limit of
1.5 ps. It changes by at most 0.014 ps per 10 % of amplitude. The delay spans 24.8 ps (ff) to 45.4 ps (ss) with
normal wire, 20.6 ps across the corners, and doubled wire adds 2.6 ps to 5.2 ps. Power at tt is 0.17 mW against
a limit of 1.0 mW.

The clk_buf bench drives ck from two kit inverters (INVx1) with 0.6 fF on their output, which gives 11 ps edges
at tt and 16 ps at ss. Each output drives three slicer cells (one at each threshold, fed from a 25 Ohm pad and
2 kOhm reference taps, cal and trims from a kit tie cell) and a clk_div, whose ck3 and ck1p5 clock the three
deserialisers of the slicers on the other output, as in the lane. The supplies ramp up from 0 over 100 ps and
the transient starts without an operating point, because the dividers and latches have none that is unique.
A divider's clock pin loads alternate ck edges differently, so the bench measures two consecutive periods from
0.6 ns and reports the worst.

The rise spacing error is the time from a ck_s rise to the next ckb_s rise, less 83.33 ps, and includes the duty
error of ck itself (the ck row). The two sampling intervals differ by twice this figure, and that difference
is the one held to the 2 ps budget. The added duty error of ck_s is its duty error minus that of ck, and that of
ckb_s is its duty error plus that of ck, since ckb_s should be high while ck is low. The input capacitance is
the charge of one rising ck edge over vdd and includes the ck wire.

.. list-table:: clk_buf bench with slicer loads, schematic, times in ps
   :header-rows: 1

   * - figure
     - tt, 1
     - ss, 1
     - ff, 1
     - ss, 2
     - ff, 2
     - ss, 1, 0.3 fF trim
     - limit
   * - ck edge, 20-80 %
     - 11.2
     - 16.2
     - 8.5
     - 17.5
     - 9.1
     - 16.2
     -
   * - duty error of ck
     - -0.16
     - -0.25
     - -0.04
     - -0.43
     - -0.08
     - -0.25
     -
   * - rise spacing error, worst
     - +0.15
     - -0.27
     - +0.35
     - +0.30
     - +0.74
     - -1.02
     -
   * - difference between the two sampling intervals
     - 0.30
     - 0.53
     - 0.71
     - 0.60
     - 1.48
     - 2.05
     - 2
   * - skew, worst
     - -0.75
     - -0.86
     - -0.75
     - -1.63
     - -1.20
     - 0.77
     - 2
   * - added duty error, worst
     - 0.45
     - 0.87
     - 0.45
     - 0.92
     - 0.39
     - 0.87
     - 1
   * - rise, 20-80 %
     - 7.3
     - 9.9
     - 6.0
     - 10.3
     - 6.2
     - 10.1
     -
   * - fall, 20-80 %
     - 6.6
     - 8.7
     - 5.6
     - 9.1
     - 5.8
     - 8.8
     -
   * - delay, ck to ck_s
     - 17.3
     - 23.2
     - 13.7
     - 24.7
     - 14.4
     - 23.9
     -
   * - input capacitance with the ck wire (fF)
     - 0.96
     - 0.87
     - 1.11
     - 1.01
     - 1.26
     - 0.86
     -
   * - power (uW)
     - 44
     - 37
     - 55
     - 40
     - 58
     - 37
     - 800 at tt
   * - bench CPU (s)
     - 114
     - 123
     - 116
     - 119
     - 123
     - 159
     -

The first five columns are the cell as it stands (0.2 fF trim), each from
``python3 -m breakoutdq.deck benches/blocks/clk_buf.sp --corner <corner> [--wire 2]`` with its run folder
under ``build/clk_buf``. With doubled wire the two intervals differ by 1.48 ps at worst (ff), the skew reaches
1.63 ps and the added duty error 0.92 ps (ss), all inside their limits. The last column is the cell with
the 0.3 fF trim it had before, from the first version of this bench, which started the transient from an operating point. With the slicer cells as the load that trim left
the two sampling intervals 2.05 ps apart at ss, over the 2 ps budget. The slicer cells in these runs have the
4/1 calibration switch. The largest added duty error is the high time of ckb_s at ss, which only the slicers'
reset phase sees. Power is lower than with the stand-in loads because a slicer's clock pin takes 0.74 to 1.03 fF
a rising edge in the slicer timing bench, less than the 1.2 fF capacitor.

Both limits of clk_buf depend on the edge of ck. The table below is from the earlier bench, with 1.2 fF
capacitors for the slicer clock pins and the 0.3 fF trim, and was not rerun. It repeats that bench with 0.1 fF and 1.2 fF on the
driver instead of 0.6 fF (the same deck with ``csrc`` changed, run folders ``build/clk_buf/source_0.1`` and
``build/clk_buf/source_1.2``). With edges up to 17.5 ps at ss the added duty error stays within 0.63 ps. At 22 ps
it reaches -0.92 ps, and -1.03 ps with doubled wire, so strobe_dly's output edges must stay within about 17 ps
at ss.

.. list-table:: clk_buf against the ck edge, times in ps
   :header-rows: 1

   * - driver load, figure
     - tt, 1
     - ss, 1
     - ff, 1
     - tt, 2
     - ss, 2
     - ff, 2
   * - 0.1 fF, ck edge
     - 8.0
     - 11.4
     - 6.3
     - 8.8
     - 12.7
     - 6.9
   * - 0.1 fF, skew
     - -0.12
     - 0.51
     - -0.33
     - -0.71
     - -0.63
     - -0.76
   * - 0.1 fF, added duty error
     - -0.19
     - 0.27
     - -0.19
     - -0.28
     - 0.29
     - -0.25
   * - 0.6 fF, ck edge
     - 11.1
     - 16.2
     - 8.5
     - 12.0
     - 17.5
     - 9.1
   * - 0.6 fF, skew
     - 0.41
     - 0.80
     - 0.18
     - -0.53
     - -0.22
     - -0.62
   * - 0.6 fF, added duty error
     - -0.37
     - 0.54
     - -0.26
     - -0.45
     - -0.63
     - -0.31
   * - 1.2 fF, ck edge
     - 14.9
     - 22.0
     - 11.1
     - 15.8
     - 23.3
     - 11.7
   * - 1.2 fF, skew
     - 0.77
     - 1.30
     - 0.43
     - -0.29
     - 0.48
     - -0.44
   * - 1.2 fF, added duty error
     - -0.51
     - -0.92
     - -0.30
     - -0.59
     - -1.03
     - -0.36

What was not run: device mismatch, transient noise and jitter, supply noise, layout parasitics, clk_rx with
strobe_dly as its load, clk_rx and clk_buf in one deck, and the clk_buf bench with slicer loads at tt with
doubled wire.
A bench run at tt takes 40 to 50 CPU seconds for clk_rx (nine transients through the board model), and the
clk_buf bench with its six slicers and six deserialisers takes 110 to 125 CPU seconds.
