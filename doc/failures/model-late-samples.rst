Late samples decided before their symbols were sent
===================================================

The model decided every symbol in the same ``bdq_rx_run`` call that sent it. A sample late in the strobe range
lies past the boundary of the next symbol, so for the last symbol of a call the model had to guess the symbols
not sent yet. It held the last symbol, or once the stream had repeated for two PRBS7 periods it copied the
symbol one period back. In the logic bench at every clock-to-data phase one strobe code (54, 43 or 33, always
about 660 ps after the TX boundary) read a 3 where PRBS7 gives 0 on the last symbol of a call. The fine scan
then saw the eye in two windows and centred 3 codes away from the model's own centre, and phase_sweep missed.

The receiver is now a fixed pipeline. A symbol is decided once ``L`` more symbols have been sent, with ``L``
taken from the latest sampling instant the parameter file allows, so every sample only sees symbols that
exist. ``L`` is 10 on the analytic tt file. The guessing is gone, and a stream gives the same decisions
however it is cut into calls. In the bench run after the change all four phases of phase_sweep trained to the model's
centre with a clean check (the bench run recorded in doc/logic.rst).
