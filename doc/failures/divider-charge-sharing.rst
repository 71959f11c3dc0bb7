Divider stack charge sharing
============================

The first ripple divider put the clocked transistor of each TSPC stage next to the supply, as most textbook
drawings do. With 0.15 fF of wire on every stack node, the node between the clocked device and the data device
dumped its charge into the input node of the second flop while that node floated, within 20 ps of each
toggle. The evaluation node then sagged and the output flipped back, so ck1p5 ran at 3 GHz instead of 1.5 GHz.

We moved the clocked device next to the output in the first and the last stage of both flops. The stack node
is now cut off from the floating output whenever the clock holds the stage off, and ck1p5 toggles once for
every two periods of ck3 at all three corners.
