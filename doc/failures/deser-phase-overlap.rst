Deserialiser clock phase overlap
================================

The same early deserialiser sampled q with a transfer gate on the high phase of ck1p5 and handed the sample
to a C2MOS latch on the low phase. The complement of ck1p5 comes from a local inverter, so at the rising edge of
ck1p5 the sampler's NMOS opened about 5 ps before the C2MOS pull-down was turned off. The new sample reached
the C2MOS input inside that overlap and discharged the stored value, which lost half of the rising decisions
at typical.

With latches built from a transfer gate and an inverter, the inverter delay between two latches now covers
the overlap of the local clock phases. The windows from each closing edge to the first move of the data
behind it are listed in the deserialiser document; the smallest is a master-to-slave transfer inside a flop.
