Crossed corners
===============

The locked corners move process, supply, temperature and passives together. ss is slow transistors at
0.665 V and 100 °C with resistors and capacitors 15 % high, ff is fast transistors at 0.735 V and 0 °C with
them 15 % low. The specification's ranges (process ss to ff, 0.7 V ±5 %, 0 to 100 °C, rscale and cscale
0.85 to 1.15) also allow corners where these cross. A block that relies on two of them moving together,
for instance a delay set partly by a resistor and partly by a transistor, can fail there while it passes
every locked corner. We ran each block's shortest bench at four such crossings, by hand and outside CI.

.. list-table:: Crossed corners (``breakoutdq/crossed.py``)
   :header-rows: 1

   * - name
     - description
     - process
     - vdd (V)
     - temperature (°C)
     - rscale = cscale
     - nearest locked corner
   * - xa
     - slow cold
     - ss
     - 0.665
     - 0
     - 1.15
     - ss (100 °C)
   * - xb
     - fast hot low supply
     - ff
     - 0.665
     - 100
     - 0.85
     - ff (0.735 V, 0 °C)
   * - xc
     - slow transistors, fast passives
     - ss
     - 0.665
     - 100
     - 0.85
     - ss (passives 1.15)
   * - xd
     - fast transistors, slow passives
     - ff
     - 0.735
     - 0
     - 1.15
     - ff (passives 0.85)

The crossings are not in ``signoff/breakoutdq.limits.toml`` and sign-off never runs them. A deck or one of the
script benches takes one by name in place of ``--corner``:

.. code-block:: sh

   python3 -m breakoutdq.deck benches/blocks/clk_buf.sp --crossing xa --work build/crossed/xa/clk_buf
   python3 benches/blocks/strobe_dly_codes.py --crossing xb
   python3 -m breakoutdq.zq_block --crossing xc --work build/crossed/xc/zq

``rx_deser.sp`` and ``clk_div.sp`` call ``benches/blocks/rx_deser_check.py`` on their own waveforms, which
reads the supply from the waveforms, so that script needs no option.

Benches and limits
------------------

Each block was run on its shortest bench: ``tx_driver_dc`` for the driver (codes, leg rules and pad
capacitance), ``tx_serialiser`` for tx_retime and tx_mux4, ``clk_rx``, ``strobe_dly_codes.py``, ``clk_buf``,
``slicer_switch`` for the slicer (clock-to-sample delay and input load), ``ref_ladder``, ``rx_deser``,
``clk_div`` and ``zq_block`` for the zq block. A limit that the specification or the plan sets at the slow
corner is held at xa and xc, one set at the fast corner at xb and xd, and any other at all four. The ladder's
limit is a largest step of 6 mV, because the budget allows each slicer half a step of 3 mV.

Every figure below is from the schematic (pre-layout, estimated wire loads, ``wire = 1``), in ngspice 45 on
one thread, one run a bench and crossing, each in its own folder ``build/crossed/<crossing>/<bench>`` on the
cells of commit 5bd4c21. CPU is user plus system time of the whole bench, ngspice included, on a
machine shared with other simulations. The tt, ss and ff columns are copied from each block's own note
(``doc/cells``), which names the runs that made them, except where the text says otherwise.

Driver
------

The codes land inside the 6-bit range at every crossing, the highest being 42 at xd, where the passives are
15 % high and the switches fast. At xc the leg rules fail. The worst leg's small-signal resistance is 19 %
above its chord and the resistor carries only 61 % of the leg at its worst point, because the resistor is 15 %
low while the switch is as slow as at ss (failure note "Driver leg rules at slow transistors with fast
passives"). The output resistance rows need the lane's trained codes and were not run on any crossing. The pad
capacitance stays at 53 to 54 fF, over its 30 fF as at the locked corners.

At xa the bench stops at its first operating point, a failure of its solver settings (failure note "Driver DC
bench at slow cold"), so the xa column reads failed. A copy of the deck with gmin stepping allowed gives the
bench's own figures at ss in 932 CPU s, but at xa the deck runner's 30-minute limit stopped it unfinished
after 1800 CPU s.

.. list-table:: tx_driver, ``tx_driver_dc``, schematic
   :header-rows: 1

   * - figure
     - limit
     - xa
     - xb
     - xc
     - xd
     - tt
     - ss
     - ff
   * - 50 Ohm pull-up / pull-down code
     - 63 at most
     - failed
     - 35 / 35
     - 40 / 39
     - 42 / 42
     - 40 / 40
     - 49 / 48
     - 33 / 34
   * - pu1 / pu2 / pu3
     - 63 at most
     - failed
     - 12 / 23 / 35
     - 14 / 28 / 40
     - 14 / 28 / 42
     - 14 / 27 / 40
     - 17 / 33 / 49
     - 11 / 22 / 33
   * - pd0 / pd1 / pd2
     - 63 at most
     - failed
     - 35 / 24 / 12
     - 39 / 27 / 14
     - 42 / 28 / 14
     - 40 / 27 / 13
     - 48 / 32 / 16
     - 34 / 22 / 11
   * - worst leg small/large
     - 1.10
     - failed
     - 1.054
     - 1.193
     - 1.018
     - 1.058
     - 1.096
     - 1.038
   * - smallest resistor share
     - 0.667
     - failed
     - 0.693
     - 0.610
     - 0.785
     - 0.717
     - 0.683
     - 0.727
   * - pull-up 40 at vdd/2 / pull-down 40 at 0 (Ohm)
     - 
     - failed
     - 43.6 / 43.7
     - 50.4 / 48.9
     - 52.9 / 52.8
     - 50.0 / 49.9
     - 61.5 / 59.8
     - 41.4 / 41.9
   * - 50 Ohm codes at their own point (Ohm)
     - 
     - failed
     - 49.8 / 49.8
     - 50.4 / 50.2
     - 50.4 / 50.3
     - 
     - 
     - 
   * - pad capacitance, driving (off) (fF)
     - 30 (pending)
     - failed
     - 53.8 (67.4)
     - 53.8 (65.2)
     - 53.5 (66.8)
     - 52.2 (65.9)
     - 57.2 (65.2)
     - 53.5 (66.8)
   * - CPU (s)
     - 
     - 401
     - 244
     - 242
     - 237
     - 
     - 
     - 

Serialiser
----------

tx_retime and tx_mux4 send all 160 bits at every crossing. The jitter is within 3.48 to 3.82 ps, under the
4 ps of the slow corner at xa and xc, and the edges, the setup and hold figures and the power follow the
transistor corner closely, because the serialiser holds no resistor that sets a delay.

.. list-table:: tx_serialiser, ``tx_serialiser``, schematic
   :header-rows: 1

   * - figure
     - limit
     - xa
     - xb
     - xc
     - xd
     - tt
     - ss
     - ff
   * - bit errors (of 160)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - jitter, peak to peak (ps)
     - 4 at ss
     - 3.48
     - 3.52
     - 3.80
     - 3.82
     - 3.33
     - 3.79
     - 3.82
   * - out rise / fall (ps)
     - 25 at ss
     - 8.1 / 8.2
     - 7.1 / 7.1
     - 9.8 / 9.6
     - 5.6 / 5.9
     - 7.0 / 7.2
     - 9.9 / 9.6
     - 5.7 / 5.9
   * - duty error (ps)
     - 
     - 5.98
     - 5.87
     - 6.03
     - 5.81
     - 5.91
     - 6.02
     - 5.81
   * - runt (mV)
     - 
     - 31
     - 36
     - 34
     - 38
     - 35
     - 34
     - 38
   * - latency (UI)
     - 
     - 4.39
     - 4.31
     - 4.43
     - 4.26
     - 4.32
     - 4.43
     - 4.26
   * - power of both blocks / clock buffers (uW)
     - 1000 / 2000
     - 17.3 / 18.0
     - 21.3 / 19.8
     - 18.5 / 18.3
     - 25.1 / 23.8
     - 21.1 / 20.6
     - 18.5 / 18.3
     - 25.1 / 23.8
   * - smallest setup / hold (ps)
     - 
     - 125 / 10.4
     - 134 / 7.6
     - 119 / 10.6
     - 141 / 6.9
     - 133 / 8.3
     - 119 / 10.6
     - 141 / 6.9
   * - CPU (s)
     - 
     - 351
     - 419
     - 380
     - 358
     - 
     - 
     - 

Forwarded-clock receiver
------------------------

The duty error stays within 0.17 ps over the nine amplitude and common-mode cases at every crossing, against
1.5 ps, and the power within 204 uW against 1 mW. The pad swing follows the ground termination's rscale
(123 mV at 0.85, 140 mV at 1.15).

.. list-table:: clk_rx, ``clk_rx``, schematic
   :header-rows: 1

   * - figure
     - limit
     - xa
     - xb
     - xc
     - xd
     - tt
     - ss
     - ff
   * - duty error, worst of nine (ps)
     - 1.5
     - -0.13
     - 0.17
     - 0.07
     - 0.14
     - 0.16
     - 0.06
     - 0.17
   * - pad swing, differential peak (mV)
     - 
     - 140
     - 123
     - 123
     - 140
     - 133
     - 140
     - 123
   * - delay, rising ck (ps)
     - 
     - 41.7
     - 31.3
     - 47.8
     - 25.2
     - 32.6
     - 45.4
     - 24.8
   * - power (uW)
     - 1000
     - 118
     - 195
     - 151
     - 204
     - 173
     - 133
     - 240
   * - CPU (s)
     - 
     - 39
     - 40
     - 36
     - 34
     - 
     - 
     - 

Strobe delay line
-----------------

This block fails. The figures below are from the cell with the 36-fin chain at 920 Ohm (merge 4a870fe), run
with ``benches/blocks/strobe_dly_codes.py --crossing xa`` (and xb, xc, xd) on the schematic, 102 to 125 CPU s a
run on a loaded machine. The tt, ss and ff columns are the same bench on the same cell, from the cell's own
note. At xa the largest step is 3.42 ps against 3 ps, and at xd 3.86 ps. At xb and xc the steps across the tap
boundaries turn negative (-0.87 and -1.29 ps), so the line is not monotonic. The tap step is set by the chain's
resistors and the fine step by varactors and transistors, and only the locked corners move the two together
(failure note "Strobe steps at the tap boundaries on crossed corners"). The worst duty error is 2.07 ps at xa,
2.47 ps at xc and 2.92 ps at xd against the 1 ps target, and it is 1.08 to 1.11 ps at the locked corners. The
range holds everywhere, 107 ps at worst (xb). The 24-fin chain before it gave the same picture (4.00 ps at xa
and 3.87 ps at xd, not monotonic at xb and xc at -0.95 and -1.25 ps).

.. list-table:: strobe_dly, ``strobe_dly_codes``, schematic, 36-fin chain
   :header-rows: 1

   * - figure
     - limit
     - xa
     - xb
     - xc
     - xd
     - tt
     - ss
     - ff
   * - largest step (ps)
     - 3 at ss
     - 3.42
     - 2.29
     - 2.45
     - 3.86
     - 2.30
     - 2.47
     - 2.31
   * - range, code 0 to 63 (ps)
     - 84 at ff
     - 119.3
     - 107.3
     - 113.7
     - 115.5
     - 109.1
     - 128.0
     - 98.4
   * - delay at code 0 (ps)
     - 
     - 81.3
     - 66.5
     - 86.1
     - 60.5
     - 68.8
     - 88.5
     - 57.4
   * - smallest step (ps)
     - above 0
     - 1.44
     - -0.87
     - -1.29
     - 1.40
     - 1.09
     - 0.82
     - 0.36
   * - worst duty error (ps)
     - 1
     - 2.07
     - 0.70
     - 2.47
     - 2.92
     - 1.11
     - 1.09
     - 1.08
   * - monotonic
     - yes
     - yes
     - no
     - no
     - yes
     - yes
     - yes
     - yes
   * - runts and missing edges
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - first period after a step down, worst (ps)
     - 
     - 0.62
     - 0.38
     - 2.35
     - 0.29
     - 0.49
     - 2.36
     - 0.43
   * - power at code 63 (uW)
     - 1800 at tt
     - 470
     - 668
     - 504
     - 842
     - 611
     - 529
     - 785
   * - CPU (s)
     - 
     - 125
     - 122
     - 102
     - 114
     - 106
     - 123
     - 103

Slicer clock buffer
-------------------

Every clk_buf figure holds at every crossing. The two sampling intervals differ by 0.41 ps at worst (xd), the
skew reaches 1.23 ps and the added duty error 0.87 ps, both at xc, where the ck edge from the bench's stand-in
is as slow as at ss.

.. list-table:: clk_buf, ``clk_buf``, schematic
   :header-rows: 1

   * - figure
     - limit
     - xa
     - xb
     - xc
     - xd
     - tt
     - ss
     - ff
   * - difference between the two sampling intervals (ps)
     - 2
     - 0.08
     - 0.30
     - 0.24
     - 0.41
     - 0.30
     - 0.53
     - 0.71
   * - skew, worst (ps)
     - 2
     - -0.72
     - -0.92
     - -1.23
     - -0.61
     - -0.75
     - -0.86
     - -0.75
   * - added duty error, worst (ps)
     - 1
     - 0.60
     - 0.59
     - 0.87
     - 0.42
     - 0.45
     - 0.87
     - 0.45
   * - rise / fall (ps)
     - 
     - 8.3 / 7.5
     - 7.4 / 6.7
     - 9.8 / 8.6
     - 6.0 / 5.6
     - 7.3 / 6.6
     - 9.9 / 8.7
     - 6.0 / 5.6
   * - ck edge, 20-80 % (ps)
     - 
     - 13.8
     - 10.8
     - 16.2
     - 8.5
     - 11.2
     - 16.2
     - 8.5
   * - delay, ck to ck_s (ps)
     - 
     - 21.5
     - 16.6
     - 22.8
     - 13.9
     - 17.3
     - 23.2
     - 13.7
   * - power (uW)
     - 800 at tt
     - 36
     - 45
     - 37
     - 55
     - 44
     - 37
     - 55
   * - CPU (s)
     - 
     - 96
     - 116
     - 118
     - 107
     - 
     - 
     - 

Slicer
------

The slicer's shortest bench gives the clock-to-sample delay at the outer references and the input load. At xa
the delay at the top reference is 8.65 ps, 0.2 ps longer than at ss, and the spread between the two references
grows to 2.32 ps from 1.68 ps. That spread matters because one strobe setting serves all three thresholds. The
input load stays within 1.32 fF against 1.5 fF. The locked delays in the table are from the full timing bench
(``slicer_timing.sp``), which measures the same instant, and the ss input load from this bench on the same
cell. The resolve time is not in this bench. The zq bench's comparator, which is the same slicer, decides
within 67.4 ps at the turn at xc against 72.6 ps at ss, and faster at the other crossings.

.. list-table:: slicer, ``slicer_switch``, schematic
   :header-rows: 1

   * - figure
     - limit
     - xa
     - xb
     - xc
     - xd
     - tt
     - ss
     - ff
   * - clock-to-sample delay, vdd/12 (ps)
     - 
     - 6.33
     - 4.78
     - 6.76
     - 3.98
     - 5.10
     - 6.76
     - 3.98
   * - clock-to-sample delay, 5 vdd/12 (ps)
     - 
     - 8.65
     - 6.33
     - 8.44
     - 5.76
     - 7.05
     - 8.44
     - 5.76
   * - spread between the references (ps)
     - 
     - 2.32
     - 1.55
     - 1.68
     - 1.78
     - 1.95
     - 1.68
     - 1.78
   * - input load, vdd/12 / 5 vdd/12 (fF)
     - 1.5
     - 1.20 / 1.17
     - 1.32 / 1.29
     - 1.21 / 1.18
     - 1.32 / 1.30
     - 
     - 1.21 / 1.18
     - 
   * - CPU (s)
     - 
     - 140
     - 148
     - 156
     - 120
     - 
     - 
     - 

Reference ladder
----------------

The ladder misses its step at two crossings, with 6.71 mV at xc and 6.02 mV at xd against the 6 mV that keeps
half a step under the slicer's 3 mV. The last sub-string resistor stands in for the pass switches, and it
scales with the passives while the switches do not (failure note "Ladder steps on crossed corners"). Code 63
follows the supply, and one tap matches another within 0.07 mV.

.. list-table:: ref_ladder, ``ref_ladder``, schematic
   :header-rows: 1

   * - figure
     - limit
     - xa
     - xb
     - xc
     - xd
     - tt
     - ss
     - ff
   * - largest / smallest step (mV)
     - 
     - 5.35 / 4.21
     - 5.57 / 4.35
     - 6.71 / 4.76
     - 6.02 / 4.01
     - 5.66 / 4.40
     - 5.65 / 4.54
     - 5.94 / 4.52
   * - code 0 / code 63 (mV)
     - 
     - 1.01 / 328.5
     - 1.56 / 328.5
     - 1.78 / 327.8
     - 0.80 / 363.9
     - 1.08 / 346.1
     - 1.42 / 328.4
     - 1.07 / 363.6
   * - one tap against another (mV)
     - 
     - 0.06
     - 0.07
     - 0.06
     - 0.07
     - 0.07
     - 0.07
     - 0.07
   * - static power (uW)
     - 
     - 50
     - 71
     - 69
     - 66
     - 66
     - 52
     - 87
   * - CPU (s)
     - 
     - 19
     - 22
     - 22
     - 18
     - 
     - 
     - 

Deserialiser
------------

Each crossing decodes all 132 PRBS7 decisions without error. The smallest margin is the odd flop's setup,
38.7 ps at xa, against 38.9 ps at ss.

.. list-table:: rx_deser, ``rx_deser``, schematic
   :header-rows: 1

   * - figure
     - limit
     - xa
     - xb
     - xc
     - xd
     - tt
     - ss
     - ff
   * - bit errors (of 132)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - setup, odd flop (ps)
     - 
     - 38.7
     - 40.6
     - 38.9
     - 40.4
     - 40.6
     - 38.9
     - 40.4
   * - hold, d1_sample (ps)
     - 
     - 56.3
     - 64.5
     - 52.1
     - 68.6
     - 64.4
     - 52.1
     - 68.6
   * - setup / hold, d3_master (ps)
     - 
     - 72.4 / 70.3
     - 64.0 / 74.4
     - 72.5 / 70.1
     - 59.9 / 78.5
     - 64.2 / 74.4
     - 76.6 / 66.1
     - 59.9 / 78.5
   * - d after ck1p5 rises / spread (ps)
     - 
     - 20.0 / 3.2
     - 11.8 / 1.9
     - 18.1 / 3.1
     - 11.3 / 1.5
     - 14.0 / 2.1
     - 21.3 / 3.6
     - 9.7 / 1.4
   * - power, PRBS7 (uW)
     - 
     - 5.1
     - 5.7
     - 5.0
     - 7.0
     - 5.8
     - 5.2
     - 6.7
   * - CPU (s)
     - 
     - 158
     - 191
     - 157
     - 145
     - 
     - 
     - 

Dividers
--------

No divider slips at any crossing. The delays lie between those of ff and ss.

.. list-table:: clk_div, ``clk_div``, schematic
   :header-rows: 1

   * - figure
     - limit
     - xa
     - xb
     - xc
     - xd
     - tt
     - ss
     - ff
   * - slips
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ck3 delay, mean / worst (ps)
     - 
     - 22.9 / 29.4
     - 18.8 / 23.9
     - 24.9 / 32.0
     - 15.9 / 20.1
     - 19.2 / 24.5
     - 24.9 / 32.1
     - 15.9 / 20.1
   * - ck1p5 delay, mean / worst (ps)
     - 
     - 51.0 / 57.0
     - 40.5 / 45.5
     - 54.6 / 61.5
     - 34.4 / 38.3
     - 41.9 / 47.0
     - 55.5 / 62.3
     - 33.9 / 37.9
   * - power of one divider (uW)
     - 
     - 12.2
     - 13.7
     - 12.1
     - 17.2
     - 14.5
     - 12.5
     - 16.7
   * - CPU (s)
     - 
     - 161
     - 204
     - 162
     - 177
     - 
     - 
     - 

ZQ
--

Every crossing of replica A's pull-up and replica B's pull-down falls inside the 8-bit range, with c_3 = 188
at xa the highest (67 codes to spare), and the staircase, offset, trim and fault checks pass at all four. At
xd the bench stops in its last run, the open pad's decay, on a time step too small, so the open pad time
constant is missing there (failure note "ZQ open pad decay run at fast transistors with slow passives"). Its
CPU figure covers the runs up to that point.

.. list-table:: zq, ``zq``, schematic
   :header-rows: 1

   * - figure
     - limit
     - xa
     - xb
     - xc
     - xd
     - tt
     - ss
     - ff
   * - c_1 / c_2 / c_3
     - 255 at most
     - 39 / 95 / 188
     - 29 / 71 / 140
     - 34 / 83 / 162
     - 35 / 85 / 170
     - 33 / 81 / 161
     - 41 / 100 / 197
     - 27 / 67 / 133
   * - d_1 / d_2
     - 255 at most
     - 190 / 189
     - 146 / 145
     - 160 / 164
     - 175 / 171
     - 163 / 163
     - 197 / 197
     - 136 / 137
   * - pad at pull-up 255 (mV)
     - above vdd/2
     - 384.2
     - 430.5
     - 409.1
     - 442.0
     - 430.7
     - 376.0
     - 484.2
   * - smallest code step at a crossing (mV)
     - 
     - 0.50
     - 0.65
     - 0.60
     - 0.59
     - 0.61
     - 0.48
     - 0.76
   * - offset at each tap, trim 0 (mV)
     - 
     - 0.76 / 1.82 / -1.11
     - 1.80 / 3.11 / -0.75
     - 0.52 / 1.94 / -1.34
     - 1.93 / 3.34 / -0.76
     - 1.58 / 2.99 / -0.76
     - 0.76 / 2.40 / -0.87
     - 2.17 / 3.81 / -0.41
   * - trim step at each tap (mV)
     - 
     - 1.86 / 1.78 / 1.98
     - 2.06 / 1.88 / 1.93
     - 2.07 / 1.92 / 2.02
     - 2.11 / 1.90 / 1.98
     - 1.96 / 1.82 / 1.96
     - 2.04 / 1.88 / 1.94
     - 2.10 / 1.87 / 1.92
   * - memory, vdd/3 tap (mV)
     - 
     - 0.09
     - -0.19
     - -0.19
     - 0.28
     - 0.09
     - -0.19
     - 0.19
   * - decision time at the turn, worst tap (ps)
     - 
     - 50.6
     - 44.8
     - 67.4
     - 41.5
     - 63.1
     - 72.6
     - 43.2
   * - open pad decisions reading 1 / shorted pad reading 1
     - 3 / 0
     - 3 of 3 / 0 of 4
     - 3 of 3 / 0 of 4
     - 3 of 3 / 0 of 4
     - 3 of 3 / 0 of 4
     - 3 / 0
     - 3 / 0
     - 3 / 0
   * - open pad rest voltage (mV)
     - 
     - 624.5
     - 632.5
     - 648.4
     - 472.0
     - 638.8
     - 648.3
     - 472.0
   * - misses
     - 0
     - 0
     - 0
     - 0
     - stopped
     - 0
     - 0
     - 0
   * - CPU (s)
     - 
     - 496
     - 471
     - 448
     - 426
     - 
     - 
     - 

What failed
-----------

Four blocks miss a limit or a run at a crossed corner, and each stands on the pending list: strobe_dly
(step at xa, monotonicity at xb and xc, duty error at xa, xc and xd), tx_driver (leg rules at xc, and the DC
bench's operating point at xa), ref_ladder (largest step at xc and xd) and zq (the open pad decay run at
xd). The strobe steps, the driver's leg rules and the ladder steps each come from an ideal resistor that
scales with rscale while the transistors beside it do not, which the locked corners hide because they move
both the same way. The other two are numerical failures of a bench. No cell was changed for the crossed corners. strobe_dly
changed later for doubled wire, and its crossings were run again on the new cell (above). Not run
at the crossed corners: the lane and blocks benches (so RLM, output resistance and the eye), the slicer's
timing and offset benches, the driver's transient bench, doubled wire loads and device mismatch.

