Slicer trim by current from the trim pins
=========================================

Another trim drove binary resistors from the trim pins into a bus that the sign steered to one integration
node, with a mirror bus of resistors to vss on the other. The +0 and -0 codes matched exactly, but the
current flowed through the integration-node reset during the low phase and gave that node a head start. The
head start grows with the reset resistance, so the step was 1.9 times larger at ss on the bottom reference
than at ff on the top one, and it grew by a factor of 1.75 from the first to the last code. The most
significant pin also had to source 11 to 16 uA, which a register output cannot hold to 1 %.

The trim pins now drive only a 100 kOhm gate ladder, at most 1.1 uA a pin, and the sinks conduct only while
the integration nodes rise.
