Strobe code sweep over its CPU budget
=====================================

The code sweep was meant to stay under 60 CPU seconds at ss. With 156 transistors every Newton iteration costs
about 1.7 ms, a 6 GHz clock keeps the chain busy so the step stays at its 3 ps ceiling, and the code and clock
sources add about 1000 break points. One period a code (127 periods) took 75 to 80 s, and its first periods carry
the settling of a step: at ss the falls after a varactor change and the steps at tap boundaries came out up to
2 ps off.

The sweep now holds each code two periods on the way up and reads the second one, and walks back at one period a
code. It needs 53000 iterations and 87 to 114 s, which is over the budget. Steps larger than 3 ps shift the tap
boundary steps by 0.45 ps and are not an option.
