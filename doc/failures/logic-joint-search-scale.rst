Joint search at ff
==================

On the ff blocks run the logic's training stopped in the joint search with no_eye. The termination is 42.5 Ohm
at ff, so the received levels came out about 10 % under nominal (2, 111, 221 and 330 mV). The top eye's middle
sat 31 mV under its starting threshold and the bottom eye's 5 mV, and the model's eye was 43 mV tall, so none of
the seven common offsets decoded all three slicers at once.

The joint search now also spreads the outer thresholds by -2 and +2 codes at each offset. Training on the same
ff parameters finished at offset -4 with spread -2 and went on to thresholds 13, 28 and 44.
