Driver DC bench at slow cold
============================

At xa (ss, 0.665 V, 0 °C, passives 1.15) ``tx_driver_dc`` stops at its first operating point. Source
stepping fails, the transient fallback ends on a time step too small at the msb kit inverter
(``xmsb.n_m0_d``), and every later analysis runs on NaN, so the bench exits with an error after 401 CPU s.
The bench carries ``.options gminsteps=0 noopiter`` to go straight to source stepping, which is fast at
the locked corners (failure note "Slow DC operating point of tx_driver"). The same first operating point
on a copy of the deck converges with gmin stepping, whether ``noopiter`` stays or not, and fails with
source stepping at 1 °C as well.

The copy of the bench with gmin stepping was started at xa and at ss but had not finished when this note was written.

The bench was not changed. Dropping ``gminsteps=0`` lets gmin stepping run first at every point, which
costs CPU at every corner, and ngspice always tries gmin stepping before source stepping, so no option
keeps source stepping first with gmin stepping behind it. The case stands on the pending list with
``crossed-tx_driver``.
