Final codes written one cycle late
==================================

vref_scan raised its write strobe in its last state and chose the centre code by that state, but the write
strobe is a register, so the write landed a cycle later with the last scanned code (26) instead of the
centre (13). The next threshold then could not lock the checker. offset_cal's restore of the old trims after
an error and strobe_scan's restore of the thresholds after a failed joint search had the same timing. Each
engine now puts the final code in its working register before the write, and offset_cal no longer restores
its trims, since an offset error ends training anyway.

A threshold scan also measured its lock right after the previous scan's final jump of up to 16 codes, before
the ladder had settled, and reported no lock. It now waits the settling time first.
