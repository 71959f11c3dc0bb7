DC sweeps across code jumps
===========================

DC sweeps of the reference ladder and of the driver copy, with the code bits set by behavioural sources of the
swept code, stopped at codes where many bits change at once (15 to 16, 31 to 32) with "Transient op failed,
timestep too small", or fell back to gmin stepping at every point and ran for minutes. Each point starts from
the previous solution, and a jump of every tap and switch at once is too far for Newton's method on the BSIM-CMG
devices.

The ladder bench now sweeps the code in quarter steps and moves the bits in a ramp over the second half of each
step, and reads the integer points. The driver's calibration no longer sweeps codes at all: one sweep of the
pad voltage records every leg's current, and the node that the comparator sees follows for each code from the
sum of its legs' currents.
