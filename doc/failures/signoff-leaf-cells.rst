Driver legs missing from the sign-off netlist
=============================================

With tx_driver taken off the sign-off cell list, the first ``signoff sim signoff/breakoutdq.toml blocks --corner
tt`` stopped in the driver's leg sweep with "unknown subckt ... tx_leg_down". Sign-off copies from each schematic
file only the listed cell and the subcircuits it calls, so tx_leg.sp gave tx_leg but not tx_leg_down, which
only tx_driver calls.

tx_leg_down is now a leaf cell of its own in ``signoff/breakoutdq.toml``, from the same file, and
``spice.Session`` includes tx_driver only when the netlist defines both legs.

After the fix ``signoff sim`` ran the blocks bench and the lane bench at tt on the given netlist, with the same
figures as the runs by hand. The lane with doubled wire loads at tt gave 0 errors in 254 bits, 54.8 mV,
0.46 UI and 0.273 pJ/bit (1006 CPU s for the lane deck, 1499 for the bench).
