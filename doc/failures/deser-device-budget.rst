Deserialiser device budget
==========================

rx_deser has 50 transistors against a budget of 36. Just before a word is handed over, the deserialiser must
hold the four bits of the word that the logic is reading and the three newer decisions, so it needs at least
seven storage nodes. Every d must also change on the same ck1p5 edge, which costs a third latch on the two paths
whose decision is taken half a word early. A transfer-gate latch needs an inverter behind it before it can drive
another gate or an output (see the note on the deserialiser hold node), both clocks need a local complement,
each path needs an even number of inversions from q to d, and q needs its own inverter to stay under 1.0 fF (see
the note on the input capacitance).

The cheaper versions either broke on those effects in simulation or, like a 38-device form with windows, needed
ck1p5 ahead of ck3 (see the note on ck1p5 ahead of ck3). The forms that would meet 36 need NMOS-only pass gates,
which store a high level a threshold below vdd. We did not accept that at 0.665 V. The twelve deserialisers of
the lane carry 168 devices more than the budget allowed, about 12 % of its 1400.
