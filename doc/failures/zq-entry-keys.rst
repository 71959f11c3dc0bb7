ZQ entry under keys the model does not read
===========================================

The zq bench wrote its offsets by tap as ``offset_by_ref_v``, while the model reads ``offsets_by_ref_v``, and
it left out ``open_rest_v``. A file from the bench would have loaded without complaint, because both keys are
optional. The model would then have used the mean offset at every tap (1.0 mV at tt, against 1.35, 2.64 and
-1.00 mV tap by tap) and let an open pad decay to 0 V, where the cell's open pad rests at 0.64 V.

The bench now writes ``offsets_by_ref_v`` and ``open_rest_v``. A test puts the bench's entry into a parameter file
and checks that the model reads 0, 1 and 0 on its own references at three different offsets whose mean would read
0 at every tap, and that an open pad decays to the rest that the entry gives.
