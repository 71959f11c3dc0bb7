Driver leg written with a conditional
=====================================

tx_leg first held both the pull-up and the pull-down leg in one subcircuit, chosen by a parameter through
``.if``/``.else``. ngspice simulates that form, but the sign-off reads a cell's devices line by line, so its
netlist of the driver carried both branches in every leg, and the first blocks run under the sign-off stopped
on the leg's parameters. The file now holds two subcircuits, ``tx_leg`` for the pull-up leg and
``tx_leg_down`` for the pull-down leg, each with its own copy of the shared gating, and tx_driver instantiates
six of each. The junction parameters of both moved into their subcircuit lines, because ngspice mistook a
``.param`` inside a subcircuit with parameters for further formal parameters when the sign-off netlist held
the leg twice (once for tx_leg and once inside tx_driver).
