Slow DC operating point of tx_driver
====================================

With ngspice's default settings an operating point of tx_driver (static msb, lsb and codes) took 450 to
700 iterations and 0.6 to 1.8 s, depending on the cut and on the machine's load. Newton from the
all-zero start does not converge on the BSIM-CMG inverter chains (two inverters in series already
fail), so every point fell back to dynamic gmin stepping. Going straight to source stepping converges
in about 70 iterations and 0.1 to 0.2 s, so the DC bench carries ``.options gminsteps=0 noopiter``
and the ZQ search on its copy of the driver should use the same two options.
