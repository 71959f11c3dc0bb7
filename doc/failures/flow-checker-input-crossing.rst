Checker input stage timed under every RX clock
==============================================

The checker's clock is the output of ``clock_select``, so every one of the 16 RX clocks reaches its input
stage (``receive.samples``, ``receive.received``). Pin 1's ``rx_q`` bits were therefore timed into that stage
under pin 0's clock as a crossing with a bound of one serial period. Because the input delay counts from pin 1's
own mean clock arrival, only about 200 ps were left for the wire from the port to the register, and after the
clock tree these paths missed by up to 213 ps.

The pin multiplexer passes a pin's bits only while the clock switch passes that pin's clock, and each
measurement starts after the switch has settled, so those paths are false. The constraints now cut the paths
from each pin's ``rx_q`` to the other 15 RX clocks. The paths under the pin's own clock stay timed.
