Strobe sweep read before the code was applied
=============================================

The blocks bench read ``delay_monotonic = 0`` at ff, with the first codes reading the delay of the code
before. In the Gray walk with kit inverters on the code bits (run ``build/pin/ff/blocks``, two periods a code),
codes 1 to 5 read the delay of codes 0 to 4 and the step from 5 to 6 came out at 3.43 ps, two fine steps.

The cause is the bench's timing, not the cell. Each code changes 0.1 period before a ck_in edge, 150 ps after
the edge before it. At ff the masters close (ck_out falling) 139 to 148 ps after a ck_in edge for codes 0
to 5, so the change, later still by the code inverter's delay, misses that close. The masters take it one
period later, and the first rising edge on the new code is the one two periods after the change. A two-period
dwell reads only the second period, which still runs the old code. From code 6 on the close moves past 150 ps
and every code reads right. With the binary port the same late capture hit several bits of a step at once,
which gave the pattern of the note "Strobe sweep at ff not monotonic over the first codes".

A first fix held each code three periods and read the third. That read is the first period on the new code
wherever the change came two periods late, and the first period after a step that moves the large varactors
still carries their kick. At ss code 56 (fine 7 to 0) read 0.8 ps early and the step to 57 came out at 3.29 ps,
over the 3 ps row, where the codes bench gives 2.16 ps. The sweep now holds each code four periods on the way
up and reads its delay from the fourth, which is at least the second period on the new code. The walk back
down keeps two periods a code, the least the cell allows.
