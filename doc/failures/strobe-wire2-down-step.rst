Strobe short pulse on a step down with doubled wire
===================================================

A step down across a tap boundary (for example 40 to 39) selects a tap one tap step earlier and adds all three
varactor weights. The tap moves early in the high phase and the varactors late, so if the varactors miss the next
fall that fall comes a whole tap step early. At wire = 1 the narrowest pulse this leaves is 64.7 ps at ss. With
doubled wire the fine cell settles later, the varactors miss, and the sweep sees one 54 ps pulse at ss and one
50 ps pulse at ff.

Not fixed. Faster window gates loaded the fine node and moved the duty error instead. A fix needs the fine window
to open earlier without loading fb, or the tap change delayed on a step down.

With the 36-fin chain (commit 09c07b4) the codes bench with doubled wire still counts two short pulses at ss and
none at tt and ff. The first period after a step down is off by up to 16.9 ps at ss (17.1 ps before), 11.9 ps at
tt (9.4 ps) and 4.95 ps at ff (4.94 ps). The blocks bench's walk holds each code two periods on the way down and
lost or added no slicer-clock edge at any corner with either wire.
