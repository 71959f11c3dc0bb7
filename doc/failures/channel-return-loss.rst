Channel return loss
===================

The first ladder (12 ps, no extra inductance) had a return loss of only 14.7 dB. The dielectric branches of the
whole 75 mm line add about 0.84 pF below their corners, and in a ladder of 0.24 pF that is a large capacitive
step. A series inductance fitted for the smallest peak \|S11\| raised the return loss to 15.5 dB, but with it the
12 ps ladder missed the board's \|S21\| by 0.33 dB at 25 GHz, beyond the 0.2 dB we allow.

We shortened the ladder to 8 ps. There the fitted 0.11 nH gives 15.2 dB and \|S21\| within 0.04 dB of the board.
A larger inductance that balances the branches up to 12 GHz reaches 17.6 dB there but only 12.5 dB at 25 GHz,
and it costs 0.5 dB of \|S21\| accuracy, so we did not use it.
