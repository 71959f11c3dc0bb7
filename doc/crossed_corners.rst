Crossed corners
===============

The locked corners move process, supply, temperature and passives together. ss is slow transistors at
0.665 V and 100 °C with resistors and capacitors 15 % high, ff is fast transistors at 0.735 V and 0 °C with
them 15 % low. The specification's ranges (process ss to ff, 0.7 V ±5 %, 0 to 100 °C, rscale and cscale
0.85 to 1.15) also allow corners where these cross. A block that relies on two of them moving together,
for instance a delay set partly by a resistor and partly by a transistor, can fail there while it passes
every locked corner. Each block's shortest bench is run at four such crossings as a recorded sweep outside CI,
``make crossed``.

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
script benches takes one by name in place of ``--corner``, and ``benches/crossed.py`` runs them all this way:

.. code-block:: sh

   python3 -m breakoutdq.deck benches/blocks/clk_buf.sp --crossing xa --work build/crossed/xa/clk_buf
   python3 benches/blocks/strobe_dly_codes.py --crossing xb
   python3 -m breakoutdq.zq_block --crossing xc --work build/crossed/xc/zq_block

``rx_deser.sp`` and ``clk_div.sp`` call ``benches/blocks/rx_deser_check.py`` on their own waveforms, which
reads the supply from the waveforms, so that script needs no option.

Sweep
-----

``make crossed`` runs the ten benches at the four crossings, 40 runs, at most ``SWEEP_JOBS`` (6) at once,
each on one ngspice thread in its own folder ``build/crossed/<crossing>/<bench>``. It reads each bench's
figures from its output, holds them to the limits below, and writes ``doc/crossed_corners_table.rst``, which
this note includes, and the record ``build/crossed/sweep.json``. A run that stops is recorded as stopped, with
its reason and its CPU. No run has a limit of its own in the sweep. The only time limit is the 30 minutes
that ``spice.Session`` allows one ngspice run, and a run stopped by it is recorded as such.

The table's first line names the commit and the date of the sweep, and its second line carries a sha256 of
every file the runs read (``breakoutdq.crossed.hashed_files``): every cell, every file in ``benches/blocks/``
and the modules that write or run those decks (``zq_block``, ``lane``, ``zq``, ``spice``, ``kit``, ``deck``
and ``crossed``, which holds the checks). ``tests/test_sweeps.py`` fails when that hash no longer matches, so a changed cell
is swept again before it lands. ``make crossed ONLY=ref_ladder:xa`` runs one bench at one crossing (or
``ONLY=ref_ladder`` at all four) and writes its table to ``build/crossed/`` instead, and ``DRY=1`` prints the
runs.

Benches and limits
------------------

Each block runs on its shortest bench: ``tx_driver_dc`` for the driver (codes, leg rules and pad
capacitance), ``tx_serialiser`` for tx_retime and tx_mux4, ``clk_rx``, ``strobe_dly_codes.py``, ``clk_buf``,
``slicer_switch`` for the slicer (clock-to-sample delay and input load), ``ref_ladder``, ``rx_deser``,
``clk_div`` and ``zq_block`` for the zq block. A limit that the specification or the plan sets at the slow
corner is held at xa and xc, one set at the fast corner at xb and xd, and any other at all four. The ladder's
limit is a largest step of 6 mV, because the budget allows each slicer half a step of 3 mV. The checks and
the figures that are only reported are listed in ``breakoutdq/crossed.py`` (``BENCHES``).

A figure that a finished run does not print counts as a miss where it is checked. The zq bench exits 1 when
one of its own checks misses, after printing every figure, so such a run is read as finished with its
``misses`` figure above 0.

Results
-------

.. include:: crossed_corners_table.rst

Hand runs
---------

Before the sweep, each bench was run by hand at the four crossings on the cells of commit 5bd4c21, in ngspice
45 on one thread, on a machine shared with other simulations. The notes below explain what those runs showed
beside the locked corners (from each block's own note in ``doc/cells``). The generated table above takes the
place of their figures.

Driver
~~~~~~

The codes land inside the 6-bit range at every crossing, the highest being 42 at xd, where the passives are
15 % high and the switches fast. At xc the leg rules fail. The worst leg's small-signal resistance is 19 %
above its chord and the resistor carries only 61 % of the leg at its worst point, because the resistor is 15 %
low while the switch is as slow as at ss (failure note "Driver leg rules at slow transistors with fast
passives"). The output resistance rows need the lane's trained codes and were not run on any crossing. The pad
capacitance stays at 53 to 54 fF, over its 30 fF as at the locked corners.

At xa the bench stops at its first operating point, a failure of its solver settings (failure note "Driver DC
bench at slow cold"). A copy of the deck with gmin stepping allowed gives the
bench's own figures at ss in 932 CPU s, but at xa the deck runner's 30-minute limit stopped it unfinished
after 1800 CPU s.

Serialiser
~~~~~~~~~~

tx_retime and tx_mux4 send all 160 bits at every crossing. The jitter is within 3.48 to 3.82 ps, under the
4 ps of the slow corner at xa and xc, and the edges, the setup and hold figures and the power follow the
transistor corner closely, because the serialiser holds no resistor that sets a delay.

Forwarded-clock receiver
~~~~~~~~~~~~~~~~~~~~~~~~

The duty error stays within 0.17 ps over the nine amplitude and common-mode cases at every crossing, against
1.5 ps, and the power within 204 uW against 1 mW. The pad swing follows the ground termination's rscale
(123 mV at 0.85, 140 mV at 1.15).

Strobe delay line
~~~~~~~~~~~~~~~~~

This block fails. The hand runs were on the cell with the 36-fin chain at 920 Ohm (merge 4a870fe), with
``benches/blocks/strobe_dly_codes.py --crossing xa`` (and xb, xc, xd) on the schematic, 102 to 125 CPU s a
run on a loaded machine. At xa the largest step is 3.42 ps against 3 ps, and at xd 3.86 ps. At xb and xc the steps across the tap
boundaries turn negative (-0.87 and -1.29 ps), so the line is not monotonic. The tap step is set by the chain's
resistors and the fine step by varactors and transistors, and only the locked corners move the two together
(failure note "Strobe steps at the tap boundaries on crossed corners"). The worst duty error is 2.07 ps at xa,
2.47 ps at xc and 2.92 ps at xd against the 1 ps target, and it is 1.08 to 1.11 ps at the locked corners. The
range holds everywhere, 107 ps at worst (xb). The 24-fin chain before it gave the same picture (4.00 ps at xa
and 3.87 ps at xd, not monotonic at xb and xc at -0.95 and -1.25 ps).

Slicer clock buffer
~~~~~~~~~~~~~~~~~~~

Every clk_buf figure holds at every crossing. The two sampling intervals differ by 0.41 ps at worst (xd), the
skew reaches 1.23 ps and the added duty error 0.87 ps, both at xc, where the ck edge from the bench's stand-in
is as slow as at ss.

Slicer
~~~~~~

The slicer's shortest bench gives the clock-to-sample delay at the outer references and the input load. At xa
the delay at the top reference is 8.65 ps, 0.2 ps longer than at ss, and the spread between the two references
grows to 2.32 ps from 1.68 ps. That spread matters because one strobe setting serves all three thresholds. The
input load stays within 1.32 fF against 1.5 fF. At the locked corners the delays come from the full timing
bench (``slicer_timing.sp``), which measures the same instant. The resolve time is not in this bench. The zq bench's comparator, which is the same slicer, decides
within 67.4 ps at the turn at xc against 72.6 ps at ss, and faster at the other crossings.

Reference ladder
~~~~~~~~~~~~~~~~

The ladder misses its step at two crossings, with 6.71 mV at xc and 6.02 mV at xd against the 6 mV that keeps
half a step under the slicer's 3 mV. The last sub-string resistor stands in for the pass switches, and it
scales with the passives while the switches do not (failure note "Ladder steps on crossed corners"). Code 63
follows the supply, and one tap matches another within 0.07 mV.

Deserialiser
~~~~~~~~~~~~

Each crossing decodes all 132 PRBS7 decisions without error. The smallest margin is the odd flop's setup,
38.7 ps at xa, against 38.9 ps at ss.

Dividers
~~~~~~~~

No divider slips at any crossing. The delays lie between those of ff and ss.

ZQ
~~

Every crossing of replica A's pull-up and replica B's pull-down falls inside the 8-bit range, with c_3 = 188
at xa the highest (67 codes to spare), and the staircase, offset, trim and fault checks pass at all four. At
xd the bench stops in its last run, the open pad's decay, on a time step too small, so the open pad time
constant is missing there (failure note "ZQ open pad decay run at fast transistors with slow passives"). Its
CPU figure covers the runs up to that point. The decay run now comes before the bench prints any figure, so
at xd the sweep records the bench as stopped with no figure (192 CPU s in a trial run on commit df538cb).

What failed
-----------

In the hand runs, four blocks missed a limit or a run at a crossed corner, and each stands on the pending list: strobe_dly
(step at xa, monotonicity at xb and xc, duty error at xa, xc and xd), tx_driver (leg rules at xc, and the DC
bench's operating point at xa), ref_ladder (largest step at xc and xd) and zq (the open pad decay run at
xd). The strobe steps, the driver's leg rules and the ladder steps each come from an ideal resistor that
scales with rscale while the transistors beside it do not, which the locked corners hide because they move
both the same way. The other two are numerical failures of a bench. No cell was changed for the crossed corners. strobe_dly
changed later for doubled wire, and its crossings were run again by hand on the new cell. Not run
at the crossed corners: the lane and blocks benches (so RLM, output resistance and the eye), the slicer's
timing and offset benches, the driver's transient bench, doubled wire loads and device mismatch.

