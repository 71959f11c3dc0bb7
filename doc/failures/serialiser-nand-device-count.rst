Serialiser NAND mux device count
================================

tx_mux4 has 52 transistors against its budget of 40. Each lane needs an inverter in front of its NAND3
(8 devices for the four), because q is a held node of tx_retime and the inverter keeps it off a gate whose
drain swings inside the window (see "Serialiser mux data transistor at the output"). The inverter also gives
out the polarity of q through the NAND3, NAND2 and NOR2. The NAND2 and NOR2 stacks are split in opposite order
(6 more devices than plain gates) so that no lane's edge depends on its place in a stack, and two dummies
balance the clock loads.

A NAND3 on q and a NAND4 would need 32 devices, but the first NAND mux had that form and its lane offsets
gave 9.5 ps of jitter at tt (see "Serialiser mux stack position"). The count is left over budget. It costs
area, and the serialiser bench at tt puts both blocks of a bit at 21.1 uW, against 18.3 uW in the last run
with the pass-gate mux.
