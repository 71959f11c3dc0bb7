Deserialiser input capacitance on q
===================================

In the 48-device deserialiser, q fed three transfer gates directly: the odd flop, the sampler for d1 and the
sampler for d3. Each open gate connects q to a storage node with an inverter gate and its own 0.15 fF of wire,
and two of the three are open at any time. The charge q had to supply per edge came to 0.85 fF at typical and
0.90 fF at fast with the nominal wire, but 1.08 fF and 1.14 fF with the wire doubled, above the 1.0 fF the slicer
is sized for.

q now drives one 2-fin inverter and the three samplers take its complement. The samplers' paths were
rearranged so each still has an even number of inversions, which cost two devices. q now loads the slicer with
0.20 fF to 0.27 fF at every corner and both wire loads. The inverter delay moved the sampling later by about 10 ps
relative to q, so the worst setup margin fell from about 48 ps to 37 ps.
