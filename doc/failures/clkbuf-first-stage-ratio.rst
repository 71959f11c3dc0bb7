Clock buffer first stage ratio
==============================

An all-inverter clk_buf with a 1/1 first stage on the true path, driving the 22-fin output stage alone, added
3.2 ps (tt) and 5.9 ps (ss) of duty error to ck_s. At that fanout the weak PMOS of the first stage makes its
rising edge much slower than its falling one, and a two-stage path has nothing to cancel it with. The 1:1 ratio
also put the trip point well below vdd/2, which with 10 to 15 ps input edges shifts the two edges of ck
in opposite directions.

Both first stages are now 3/4 fins, close to the 1.4 ratio that gives equal currents at vdd/2, and the output
stages are 9/13. The duty error each output adds is within 0.7 ps at every corner and wire load.
