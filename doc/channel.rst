Board channel
=============

The board channel is 75 mm of single-ended 50 Ohm stripline between the controller's DQ pin and the DRAM.
Five traces run side by side in one layer. The victim DQ line sits between its two DQ neighbours, and the
forwarded 6 GHz clock pair runs beside neighbour B. We take a 75 um wide trace of half-ounce copper (17.5 um)
in an FR-4 class laminate with Dk 4.0 and a loss tangent of 0.02. The flight time is 6.67 ps/mm, which gives
500.3 ps end to end.

Every line loses 3.5 dB at 6 GHz, the Nyquist frequency of the 12 GBd PAM-4 signal. About 1.6 dB of that is
dielectric loss and the rest is conductor loss. The DC resistance of the trace is 0.98 Ohm, and the skin
coefficient that meets the loss target is Rs = 3.52 uOhm/mm per root hertz (0.27 Ohm/mm at 6 GHz). That is
about twice the smooth-copper value for this width, which is what foil roughness and edge crowding usually
cost. Each DQ neighbour couples into the victim with -35 dB of far-end crosstalk (FEXT) at 6 GHz.

.. list-table:: Ports of ``board_channel``
   :header-rows: 1

   * - port
     - line
     - end
   * - ``a_in``, ``a_out``
     - neighbour A
     - controller, DRAM
   * - ``v_in``, ``v_out``
     - victim DQ
     - controller, DRAM
   * - ``b_in``, ``b_out``
     - neighbour B
     - controller, DRAM
   * - ``ckp_in``, ``ckp_out``
     - forwarded clock, true
     - controller, DRAM
   * - ``ckn_in``, ``ckn_out``
     - forwarded clock, complement
     - controller, DRAM
   * - ``vss``
     - board return
     -

Model structure
---------------

Each line is a short lumped ladder followed by an ideal lossless transmission line (a ``T`` element with
``rel=10``). The ladder carries all of the loss and all of the coupling but only 8 ps of delay, and the T line
carries the remaining 485.4 ps. A matched line lets loss and delay commute, so we can keep the expensive part
short. We avoid LTRA because it stalls the transient, and TXL and CPL give no valid AC analysis here.

The ladder has four sections per line. A section is a series resistor for its share of the DC resistance, the
section inductor, and four parallel R-L branches in series that model the skin effect. Each R-L branch adds its
resistance above its corner frequency, so the four steps together follow Rdc + Rs*sqrt(f). The three interior
nodes carry the section capacitance and three series R-C branches to ``vss`` that model the dielectric loss. Each
branch adds its conductance above its corner, so together they follow G = w*C*tan(delta). The end nodes carry
half a section capacitance and no loss branches.

Adjacent lines are coupled at every ladder node by a capacitor and in every section by a ``K`` element between
the section inductors. The coupling capacitance is taken off each line's capacitance to ``vss``, so a line sees
50 Ohm while its neighbours are quiet. The clock pair uses the same coupling to neighbour B and between P and N as
the DQ lines use between themselves, which is loose (-35 dB FEXT). Nothing couples the clock to the victim
directly. The netlist has 356 elements, 63 for each line, 36 for coupling and the five T lines.

Board resistors and capacitors are not scaled by ``rscale`` or ``cscale`` and carry no on-chip wire load, so
the channel is the same at every corner.

Fitted values
-------------

``channel/make_channel.py`` fits the values with numpy and scipy and writes ``channel/board.sp``. There is no
randomness in the fit, so a second run gives the same file. The generator proceeds in this order.

1. It solves Rs so that the distributed 75 mm line (telegrapher's equations with R(f), L, G(f) and C) loses
   exactly 3.5 dB at 6 GHz between 50 Ohm ports.
2. It fits the corners and heights of the skin and dielectric steps to R(f) and G(f) between 0.05 and 40 GHz.
   The heights come from a non-negative least-squares fit and the corners from a least-squares search around it.
3. It picks the extra series inductance that gives the smallest peak \|S11\| from 0.1 to 25 GHz.
4. Lumping the whole loss into four sections shifts \|S21\| by a few tenths of a dB at 25 GHz, so it scales both
   targets by the board's loss over the ladder's at each frequency and fits the steps and the inductance once
   more.
5. It sets the T-line delay so that the model's phase lines up with the board's.
6. It scales every loss element together to hit -3.5 dB at 6 GHz with the coupling in place, and sets the
   coupling so that the mean of the two FEXT figures is -35 dB.

All of these steps solve the generated elements with a nodal analysis of their own, which agrees with ngspice
to better than 0.001 dB.

.. list-table:: Fitted values (whole line unless noted)
   :header-rows: 1

   * - quantity
     - value
     - meaning
   * - skin steps
     - 2.42, 4.28, 11.9, 43.5 Ohm
     - above 0.032, 0.27, 2.55 and 23.9 GHz, split evenly over the four sections
   * - dielectric steps
     - 2.31, 8.85, 84.7 mS
     - above 1.01, 7.8 and 44.5 GHz, split evenly over the three interior nodes
   * - loss scale
     - 0.994
     - applied to every loss element at the end
   * - section inductor
     - 127.95 pH
     - 100 pH for 2 ps at 50 Ohm plus a quarter of the 0.112 nH extra inductance
   * - section capacitance
     - 40 fF
     - 2 ps at 50 Ohm, less the coupling capacitors
   * - Cm/C
     - 0.255
     - coupling capacitor over section capacitance (10.2 fF a node)
   * - Lm/L
     - 0.064
     - a quarter of Cm/C, relative to the 100 pH part of the section inductor
   * - T-line delay
     - 485.43 ps
     - flight time less the ladder's own delay

The extra inductance needs a word. Below their corners the dielectric branches add about 0.84 pF to the line,
far more than the 0.16 pF of the ladder itself, and that capacitive step spoils the match. Take the 6 GHz point
as an example. The skin branches add 20 Ohm of resistance and 15 Ohm of reactance there, while the dielectric
branches look like 17.5 Ohm and 39 Ohm when referred to the series side through 50 Ohm squared. The fitted
0.11 nH adds 4 Ohm of reactance at 6 GHz and so closes only part of the gap. A larger value helps the match
below 12 GHz but pulls \|S21\| away from the board at 25 GHz (see Channel return loss in the failure notes).

The coupling coefficients are much larger than a real stripline's because the ladder holds the coupling of the
whole 75 mm in 8 ps. Only the difference Cm/C - Lm/L sets the FEXT, so that is the part that follows the board.
We keep Lm/L at a quarter of Cm/C, which leaves the near-end crosstalk near -31 dB at 6 GHz, a plausible level for
closely spaced DQ lines.

Results
-------

.. list-table:: Victim \|S21\| and FEXT into the victim, every end 50 Ohm
   :header-rows: 1

   * - figure
     - value
     - run
   * - \|S21\| at 1 GHz
     - -1.063 dB
     - ``channel/make_channel.py --plot``, ngspice AC at tt
   * - \|S21\| at 3 GHz
     - -2.147 dB
     - same run
   * - \|S21\| at 6 GHz
     - -3.500 dB
     - same run
   * - \|S21\| at 12 GHz
     - -5.860 dB
     - same run
   * - FEXT from neighbour A at 6 GHz
     - -35.00 dB
     - same run
   * - FEXT from neighbour B at 6 GHz
     - -35.00 dB
     - same run
   * - clock pair differential \|S21\| at 6 GHz
     - -3.557 dB (0.057 dB below the victim)
     - ``pytest tests/test_channel.py``, ngspice AC at tt
   * - pulse response against IFFT of S21, peak
     - 0.08 % low
     - same pytest run
   * - pulse response against IFFT of S21, RMS error
     - 0.04 % of the peak
     - same pytest run
   * - near-end crosstalk from A or B at 6 GHz
     - -31.2 dB
     - ``channel/make_channel.py``, its nodal solution
   * - \|S21\| against the distributed board, 0.1 to 25 GHz
     - within 0.034 dB
     - same generator run
   * - return loss, 0.1 to 25 GHz
     - 15.2 dB or better
     - same generator run

The ``--plot`` run writes its decks and logs to ``build/channel/plot`` and the tests write theirs to
``build/channel/tests``. The channel has no transistors, so these figures come from the generated netlist
itself, which is the schematic level of the board (pre-layout). We ran the channel at tt only, because nothing
in it depends on the corner.

.. figure:: plots/channel_loss.png

   Victim \|S21\| and FEXT from both neighbours, 0.1 to 20 GHz. Drawn by ``channel/make_channel.py --plot`` from
   an ngspice AC run of the generated netlist ``channel/board.sp`` (pre-layout) at tt, with every end behind
   50 Ohm.

Limits of the model
-------------------

The ladder is short, so it cannot reproduce what depends on where along the board things happen. Its return
loss is about 15 dB above 6 GHz, where the distributed board would be better than 40 dB, because all the loss
sits at the controller end. Its FEXT also rises more slowly with frequency than a distributed line's, which
follows f times \|S21\|. With both pinned at 6 GHz, the model is about 1.3 dB high at 1 to 3 GHz and about 2 dB
low at 12 GHz. Its near-end crosstalk rises with frequency instead of levelling off after a round trip. None
of this changes the 6 GHz figures that the channel is specified by.

Tests
-----

``pytest tests/test_channel.py`` runs the channel in ngspice and checks the following.

- The victim \|S21\| at 6 GHz is -3.5 dB within 0.1 dB.
- FEXT from each neighbour at 6 GHz is -35 dB within 1 dB.
- The clock pair's differential \|S21\| at 6 GHz is within 0.3 dB of the victim's.
- The response to a 1 V pulse one UI (83.333 ps) wide with 1 ps edges agrees with the inverse FFT of the
  simulated S21 times the pulse spectrum. The peak must agree within 2 % and the RMS error from the pulse start
  to 12 UI later must stay below 2 % of the peak. Both sides have the T-line delay taken out first.
- A missing, truncated or garbled netlist, or an ngspice run that fails, makes the test helper raise.
- ``channel/make_channel.py --check`` finds ``channel/board.sp`` up to date.

Note that ngspice accepts some broken netlists quietly. A bad value such as ``12x7.95p`` only draws a warning
that it cannot find a model of that name, and a line of control characters is skipped. The helper therefore
checks that the file holds nothing but R, L, C, K and T lines inside one ``board_channel`` and raises on those
warnings too.

To change the board, edit the constants at the top of the generator, run
``/work/main/.venv/bin/python channel/make_channel.py --plot`` from the repository root, and commit the netlist
and the plot with it.
