ZQ comparator memory written with the wrong sign
================================================

The zq bench measures the comparator's memory as the threshold after a decision of 1 less the threshold after a
decision of 0, and it wrote that figure as the model's ``hysteresis_v``. The model lowers its threshold by
``hysteresis_v`` after a 1, which is the opposite sign, and it refuses a negative value. At ss the memory came
out at -0.19 mV, so the blocks bench's training on the model stopped with "$.zq.hysteresis_v must not be
negative" and wrote no codes. At ff, where the cell's memory was +0.19 mV in the first runs, the model would have
taken a comparator that follows its last decision for one that resists it.

The entry now writes ``hysteresis_v`` as minus the memory, and as 0 when the memory is positive, since the model
cannot raise its threshold after a 1. Both are at most two steps of the memory's bisection (0.09 mV), so the
model's ZQ decisions move by less than a tenth of a trim step. A test holds the sign at -0.19, +0.19 and 0 mV.
