Serialiser mux stack position
=============================

The first tx_mux4 was a NAND mux, with a three-input NAND per lane (data, ck(i), ck(i+3)) and a
four-input NAND that combines the lanes. At tt it sent all 160 checked bits but with 9.5 ps of jitter, made
almost entirely of fixed offsets by lane. Rising edges came -3.1, 0.0, +2.2 and +4.0 ps off the grid for lanes
0 to 3, falling edges +1.1, -5.2, -2.5 and 0.0 ps for the boundaries after lanes 3, 0, 1 and 2, and the spread
within each of those groups stayed under 0.7 ps. Each lane drives a transistor at a different depth of the
output NAND's series stack, and a deeper lane's edge has to move the stack nodes above it, each with its own
0.15 fF of wire.

No ordering of the four inputs removes that, so the next cells met the lanes on a shared node through four
identical paths (see the note on stale stack charge for the first of them). The NAND mux that came back later
merges even and odd lanes in two NAND2s and a NOR2, each with two stacks in opposite order, so every input sits
once at each depth.
