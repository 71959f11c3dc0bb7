Strobe scan waiting on its own timer
====================================

After each strobe step the scan waits for the pin's walk to arrive and then 16 more cycles. The wait cleared
its timer whenever the timer was below 2, so it never left the wait and the joint search hung at its first
code until the stage timed out. The timer is now cleared only while the walk is still moving.

The joint search also finished as soon as it had written its chosen code, while the strobe was still walking
there one code every eight cycles, so the first threshold scan locked the checker on a moving strobe. Both
the joint and the fine search now end only once the walk has arrived.
