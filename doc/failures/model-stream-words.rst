Stream decisions cut at word boundaries
=======================================

The logic's bench hands the model 8 symbols a call, and the model decided the last symbols of each call as if
the line held its last level afterwards. A sample late in the UI already sees the next symbol's step arrive, so
on the analytic tt file strobe codes 30 to 39 gave 18 to 52 decisions in 508 symbols that differed from the same
stream given in one call, and fewer errors. The right edge of the passing window, and with it the strobe centre
that the scan picks, then depended on how the bench cut the stream.

Once the stream has repeated with the PRBS7 period for two periods, the model now takes the symbols not given
yet from one period before, and otherwise it holds the last symbol. After 254 symbols a PRBS7 stream decides the
same in words of 8 as in one call, at every strobe code.

The pipelined receiver has since replaced this (model-late-samples.rst): a symbol is decided only once every
symbol its sample can see has been sent, so nothing is guessed.
