ZQ open pad decay run at fast transistors with slow passives
============================================================

At xd (ff, 0.735 V, 0 °C, passives 1.15) the zq bench stops in its last run, the open pad left floating
from vdd: ngspice reports a time step too small 5 ps after the pull-up codes are released (node ``i_lo``),
and the bench exits with an error. Every figure before it was printed and met its check (crossings inside
the 8-bit range, offsets, trim steps, staircase, open and shorted pad), and the rest voltage from the leg
tables is 472 mV, as at ff. Only the open pad's time constant (``open_leak_ns``, a model parameter) is
missing at xd.

The run's length and step come from the estimated time constant, and ff with passives 0.85 runs through.
The cause inside ngspice was not traced and the bench is unchanged. The case stands on the pending list as
``crossed-zq``.

The bench has since moved the decay run into the model's entry, ahead of every figure it prints. A trial of
``make crossed ONLY=zq_block:xd`` on commit df538cb (schematic) stopped there on the same time step too small
(node ``i_lo``, 205 ps into the run) after 192 CPU s, so at xd the bench now prints no figure at all, only the
CPU of its offset, trim and decay runs. The sweep records the run as stopped with that reason.
