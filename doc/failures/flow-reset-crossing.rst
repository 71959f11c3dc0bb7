Reset timed into the RX and serial synchronisers
================================================

``rst_n`` is a word-clock input, and the crossing bound of one serial period (``set_max_delay
-ignore_clock_latency``) also caught its paths to the asynchronous reset pins of the RX clocks' and the serial
clock's reset synchronisers (``receive.reset_sync``, ``checker_select.inputs[i].sync``,
``pins[i].transmit.ser_reset``). The input delay counts from the word clock's mean arrival, which
``-ignore_clock_latency`` does not remove, so 567 ps of the 667 ps were gone at the port. After placement these
paths missed by up to 395 ps, behind a reset tree to 1,700 flip-flops.

Those flip-flops are released at any phase of their clocks by design, since each is the first or second stage
of a synchroniser that holds 0 through the release. The constraints now make every path from ``rst_n`` to
``clk_ser`` and the RX clocks false. ``rst_n`` reaches no other flip-flop on those clocks, and
``check_setup`` still finds 0 unconstrained endpoints.
