Strobe step over 3 ps with doubled wire
=======================================

The blocks bench's Gray walk of commit c69f745 (CI run, schematic) gave a largest step of 3.21 ps at ss and
3.07 ps at tt with wire = 2, against 2.37 and 2.39 ps with wire = 1. Every large step sat on a tap boundary
where the middle or root select flips: 47 to 48 at ss (3.21 ps), 31 to 32 at tt (3.07 ps).

We read the walk's own waveforms again for the steps. Inside a tap the fine step stayed at 2.14 to 2.15 ps at
ss with either wire, because the fine nodes carry far more than 0.15 fF of gate and varactor. The tap step grew
from 16.5 to 17.35 ps (range 130.5 to 136.5 ps), since the extra wire sits mostly on the gate nodes behind the
chain resistors. Every boundary step, which is the tap step less seven fine steps, therefore grew by about
0.85 ps. The boundary steps also spread by 1.8 ps among themselves. A middle or root flip leaves the leaf
(and middle) node on the old tap, so those steps come out longer than a leaf flip, and the leaf flips 7 to 8
and 39 to 40 come out shortest. At ss the seven boundaries ran from 0.52 to 2.37 ps with wire = 1 and from 1.16
to 3.21 ps with wire = 2. A shorter tap step alone could not help, because at ff the step from 39 to 40 was
already down to 0.09 ps.

The variants were first compared in a short static run of each code around the boundaries, with the walk's
clock source and loads (ss, wire = 2). That run agrees with the walk within 0.05 ps on every boundary, and the
codes bench does not, because it reads the second period after a step.

.. list-table:: Boundary steps of the variants (static runs, schematic)
   :header-rows: 1

   * - variant
     - corner, wire
     - shortest and longest boundary step (ps)
     - range (ps)
   * - c69f745 cell
     - ss, 2
     - 1.21 .. 3.26
     - 136.5
   * - select drivers 8 fins instead of 4
     - ss, 2
     - 1.30 .. 3.30
     - 136.6
   * - chain stages 36 fins, 847 Ohm
     - ss, 2
     - 0.50 .. 1.86
     - 128.7
   * - chain stages 36 fins, 920 Ohm, first inverter 24 fins
     - ss, 2
     - 0.96 .. 2.52
     - 132.9
   * - the same
     - ff, 1
     - 0.36 .. 1.64
     - 99.9

Stronger select drivers changed nothing, so the select lines do not carry the pattern. Larger chain stages
drive the tree's load with less delay, and the spread fell by a third. At the same RC the tap step also fell
by 1.1 ps, so the resistor went up to 920 Ohm to put the boundaries back between the ss step limit and the ff
monotonic floor. The wire's share of the tap step also fell, from 0.85 to 0.57 ps at ss.

The first inverter stays at 24 fins, so ck_in keeps the load clk_rx was sized for. The first pair is then no
longer two equal stages, and the duty error moved by -0.5 to -0.6 ps. The trim resistor went from 805 to 685 Ohm,
which centres it between tt and ff. The pair also moves ss and tt about 0.3 ps against ff, which one resistor
cannot take out, so the codes bench's worst duty error grew from 1.08, 1.07 and 1.01 ps to 1.11, 1.09 and 1.08 ps
at tt, ss and ff, and by 0.12 to 0.36 ps with doubled wire (1.38 against 1.02 ps at ss, ``strobe-duty``). In
static runs a 20-fin nmos in the first inverter moved the duty error by -0.90 ps at ss and -0.50 ps at ff, against
-0.81 and -0.70 ps for 120 Ohm more trim. Scaling those shifts onto the codes bench's figures, both knobs together
would bring the wire-1 figures to about 1.07 ps but take tt with doubled wire to about 1.2 ps. This was not run,
and the cell keeps the resistor alone.

The cell now has 36-fin chain stages at 920 Ohm. The blocks bench's walk gives 2.46 ps at ss and 2.58 ps at tt
with wire = 2, 2.24 ps at ss with wire = 1, and at ff a range of 99.6 ps with its shortest step 0.43 ps
(figures in the cell's note). The block draws about 36 % more power (529 against 391 uW at ss, code 63).
