Receiver keepers on the slicing inverters
=========================================

The first clk_rx put 1/1 cross-coupled keepers straight on the outputs of 4:5 slicing inverters. A 1:1
inverter trips lower than a 4:5 one, so while one slicer output passed the trip point the keeper on the other
leg was already pulling it down. Both legs then rose late and fell early by the same amount, which the keepers
cannot correct because they only act on the difference between the legs. Through the board channel the duty
error was -0.6 ps at tt and -1.4 ps at ss, and -1.7 ps at ss with 70 % amplitude. Taking the keepers off left
an error of the same kind from the slicers themselves, -0.4 ps at ss and -0.9 ps at 70 % amplitude.

Every inverter of the receiver is now 1:1, so the keepers share their trip point, and the keepers sit on the
second stage (2/2 fins on 4/4) where the edges are already steep. The error is now within 0.2 ps over all
corners, amplitudes and common modes.
