Slicer defined twice in the sign-off netlist
============================================

The first CI run with the zq cell in the blocks and lane benches stopped at the zq block's first deck at every
corner, with ngspice reporting ``ajf=$;pjf=$;`` and "2 formal but 0 actual params". The sign-off writes each
cell's netlist self-contained, so the zq cell's netlist carries its own copy of the slicer, and the bench's
netlist of all cells then defines the slicer twice. ngspice ignores the second definition but mangles the
``.param`` line inside it and then fails. Runs by hand never saw it, because they concatenate each cell file
once.

``spice.Session`` now drops every later copy of a subcircuit from the netlist it is given and refuses two copies
that differ (``spice.single_definitions``, tested in ``tests/test_spice.py``). The zq block's model runs then
finished at tt on the CI run's own netlist and header (125 CPU s).
