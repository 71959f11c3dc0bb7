ZQ leg deck without an operating point at ff
============================================

The first blocks bench at ff that ran the zq block stopped in its leg deck: the AC point at vdd/3 comes first,
and its operating point failed under source stepping ("source stepping failed", then "Transient op failed,
timestep too small"). The deck went straight to source stepping because Newton from zero fails on the kit
inverters. An earlier attempt at ff had sat in the same deck for five minutes before it was stopped.

The leg deck now lets ngspice try gmin stepping first and fall back to source stepping, as the operating-point
deck already did. At ff it converged by gmin stepping, with the pad at 241.0 fF. At tt and ss the pad and node
capacitances came out the same to 0.01 fF, and the leg tables within 0.4 uA, less than 1e-4 of the largest leg
current.
