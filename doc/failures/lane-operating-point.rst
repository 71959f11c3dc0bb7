Starting operating point of the transmitter
============================================

The first transistor run of the transmitter into the board stopped with "Transient op failed, timestep too
small", every node at nan. tx_retime and the dividers hold data on dynamic nodes, which have no DC path while
their clock is static, so the operating point has no unique solution. Every transient deck of the pin now sets
``rshunt=1e8``: 100 MOhm from each node to ground gives the solver a path and discharges a 0.5 fF node with a
time constant of 50 ns, far longer than the 6 UI that the longest dynamic node holds its value.
