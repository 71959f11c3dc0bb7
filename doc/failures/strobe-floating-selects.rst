Strobe tap selects left floating
================================

A first tree drove each select pair from a slave latch: the true line from the latch's storage node and the
complement from the inverter behind it. The storage node floats between windows, and the pass gates that are on
couple every tap edge into it through their channels, so the pmos gates rode up with each rising tap. Rising edges
went through the tree slower than falling ones and the duty error of ck_out reached -5 ps at ss, and it changed
with the tap.

Each Gray bit now has two inverters behind its slave, and both select lines are driven.
