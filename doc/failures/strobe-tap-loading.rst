Strobe taps loaded by the tree state
====================================

With 6- and 12-fin chain stages the load the tree puts on a tap depended on the Gray state: a leaf pass gate that
is on adds its channel and the leaf node, an off one only its junctions. The taps ahead of the selected one moved
by up to 1.5 ps from code to code, which showed as uneven tap-boundary steps and as a duty error that drifted
along the chain.

The stages are now 24 fins with a 1.27 kOhm resistor to the next gate, and each odd node carries 0.9 fF to match
the pass-gate load on the even node. The boundary steps still differ by 1.0 to 1.5 ps between a leaf flip and a
middle or root flip, and the chain resistor is sized for the larger of them.
