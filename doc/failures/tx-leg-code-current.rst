Code lines carrying the leg's current
=====================================

The first tx_leg selected its code bit with transmission gates: lsb passed d0/d1 and d2/d3 onto two
internal nodes and msb passed one of them on to the predriver. The code bits therefore fed the sources of
the inner pass gates, so at every level change the newly selected code line had to charge the selector, the
predriver input and, in the weight-32 leg, a 226-fin gate. Every bench tied the code ports to ideal rails, which
supply any current, so nothing showed it. With each code bit driven from a kit INVx1, as from a register,
level 3 settled at 250 mV instead of 350 mV, and with INVx4 drivers the switch-gate delays spread over 47 ps
because each leg now waited on its own code line. Those two figures come from short runs on the first
driver, which were not repeated after the rebuild.

The code bits now drive gates only. tx_driver decodes msb and lsb once into four one-hot level lines and
their complements, and each leg selects its bit with four tristate inverters whose enables are the level
lines and whose data inputs are the static code bits (cell note "tx_driver", section "Level gating"). Every
bench now drives each code bit from its own kit INVx1 on the pin's supply: tx_driver_dc, tx_driver_tran,
the ZQ sweeps on the driver copy and the lane. With INVx1 code drivers the tran bench settles level 3 at
349.9 mV at tt, the same as with ideal rails.
