Driver DC bench at slow cold
============================

At xa (ss, 0.665 V, 0 °C, passives 1.15) ``tx_driver_dc`` stops at its first operating point. Source
stepping fails, the transient fallback ends on a time step too small at the msb kit inverter
(``xmsb.n_m0_d``), and every later analysis runs on NaN, so the bench exits with an error after 401 CPU s.
The bench carries ``.options gminsteps=0 noopiter`` to go straight to source stepping, which is fast at
the locked corners (failure note "Slow DC operating point of tx_driver"). The same first operating point
on a copy of the deck converges with gmin stepping, whether ``noopiter`` stays or not, and fails with
source stepping at 1 °C as well.

A copy of the whole bench with ``.options noopiter`` alone (``build/crossed/decks/tx_driver_dc_gmin.sp``)
gives exactly the bench's figures at ss (codes 49 and 48, ratio 1.096, share 0.683, 57.2 fF), but in 932
CPU s against 281 s. At xa the deck runner's 30-minute limit stopped it unfinished after 1800 CPU s, so the
driver has no DC figures at xa.

The bench was not changed. Dropping ``gminsteps=0`` lets gmin stepping run first at every point, which
costs CPU at every corner, and ngspice always tries gmin stepping before source stepping, so no option
keeps source stepping first with gmin stepping behind it. The case stands on the pending list with
``crossed-tx_driver``.
