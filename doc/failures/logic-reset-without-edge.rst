Reset test with a reset that never falls
========================================

The first reset test held rst_n low from time 0. Icarus saw no falling edge, so the flip-flops of the
pins whose RX clock was not running never reset and rx_bits read 240 unknown bits. A power-up reset does
assert from the start, so the testbench now starts rst_n unknown and drives it low, which is the falling
edge that asynchronous reset flip-flops see in silicon.
