Strobe sweep at ff not monotonic over the first codes
=====================================================

The strobe sweep of the blocks bench (``benches/pin.py blocks --corner ff``) reads ``delay_monotonic = 0``
and a largest step of 8.4 ps at ff. Only the first five codes are wrong. Codes 1, 2 and 4 give the delay of
code 0, code 3 gives three fine steps, and from code 5 on every step is 0.35 to 1.8 ps and positive. Each of
those codes is applied within about 2.1 ns of power-up.

The cell as it was, with the 0.3 fF capacitor on ``fa`` and the 0.3 fF trim in clk_buf, gives the same
pattern in the same sweep (8.27 ps, not monotonic, range 98.8 ps), so it is not from the fine window copy
that replaced the capacitor. ss is monotonic in both. The cause is not found yet. The next things to look at
are the fine window at ff while the fine load is small, and whether the sweep starts before the retiming
latches have settled from power-up.

The cause was found later in the bench's timing (note "Strobe sweep read before the code was applied").
