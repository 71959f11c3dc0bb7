* rx_deser, behavioural stand-in: shift on ck3 edges, parallel load on ck1p5 rising
* The shift flops are slower than the load path, so the load takes the four samples held before the edge.
.subckt rx_deser q ck3 ck1p5 d0 d1 d2 d3 vdd vss
ain [q ck3 ck1p5] [e k3 k15] bhv_in
ainv k3 k3b bhv_inv
as0 e k3 null null s0 null bhv_dff_slow
as1 e k3b null null s1 null bhv_dff_slow
as2 s0 k3 null null s2 null bhv_dff_slow
as3 s1 k3 null null s3 null bhv_dff_slow
ap0 s2 k15 null null p0 null bhv_dff
ap1 s3 k15 null null p1 null bhv_dff
ap2 s0 k15 null null p2 null bhv_dff
ap3 s1 k15 null null p3 null bhv_dff
aout [p0 p1 p2 p3] [d0 d1 d2 d3] bhv_out
.ends rx_deser
