Deserialiser output from an undriven node
=========================================

An early deserialiser held d0 and d1 with a C2MOS latch on the low phase of ck1p5 and passed them to the
outputs through a transfer gate on the high phase. That C2MOS output floats during the high phase, which is
exactly when the transfer gate connects it to the 1 fF logic input. The charge shared between the two and
d0 and d1 settled near 0.17 V instead of vdd.

Every latch is now a transfer gate followed by an inverter, so each transfer gate that drives a later stage or
an output is fed from a driven inverter output.
