Strobe latch windows too short at ss
====================================

The first master window was a pulse from k1 and k4, three inverter delays wide. At ss it reached only 0.3 V and
the masters never opened. A later fine window made from the tree output and a late fine node closed on the slow
falling edge of the tree output, which left it open after the masters had reopened, and new fine bits slipped
through a period early.

The windows are now built from signals with clean edges and a fixed order: the masters from k3 rising to ck_out
falling, the coarse slaves from k1 falling to k2 falling, and the fine slaves from fb falling to k1 rising. Each
window closes before the next one opens.
