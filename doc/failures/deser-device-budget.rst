Deserialiser device budget
==========================

rx_deser has 48 transistors against a budget of 36. Just before a word is handed over, the deserialiser must
hold the four bits of the word that the logic is reading and the three newer decisions, so it needs at least
seven storage nodes. Every d must also change on the same ck1p5 edge, which costs a third latch on the two
paths whose decision is taken half a word early. A transfer-gate latch needs an inverter behind it to drive the
next stage (see the notes on the undriven output and the phase overlap), both clocks need a local complement,
and each path must have an even number of inversions from q to d.

The cheaper versions we simulated either broke on those two effects or needed ck1p5 ahead of ck3 (see the note
on the clock lead). A dynamic form with windows could reach 38, and forms that would meet 36 need NMOS-only
pass gates that store a high level near vdd minus a threshold, which we did not accept at 0.665 V. The 48
devices cost about a tenth more in the lane than the budget allowed.
