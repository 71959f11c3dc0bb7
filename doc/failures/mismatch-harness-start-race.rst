Mismatch harness: start lost on the pipelined logic
===================================================

After the logic was pipelined for the flow, the mismatch bench stopped at tt with "the trim searches ran out of
time". Its harness (``tests/rtl/mismatch_tb.sv``) asked for no slicer decision and no offset_cal finished, while
zq_cal asked as before. The harness raised ``start`` with a blocking assignment right after a clock edge and
dropped it the same way one edge later. offset_cal now sets its search brackets in a process of its own, without
reset, on ``state == IDLE && start``. Whether a process sees such a ``start`` on that edge depends on the order
in which the simulator runs the processes, and here the brackets stayed unknown, so the search never moved. The
old offset_cal set them in its state process, which happened to see ``start`` high.

The harness now drives ``rst_n`` and ``start`` with nonblocking assignments, so every engine samples them on the
same edge. On the decision tables of the failed run it then asked 96 slicer and 48 comparator decisions and
ended after 181 cycles. The logic's cocotb bench drives ``start`` from Python between edges, and the training
harness of ``benches/train.py`` gave the same codes at tt, ss and ff on the pipelined logic as before, so only
this harness had the race.
