# Highpass margin at fast_hot

The highpass loop's phase margin at fast_hot was 60.02 deg with the first fold and fell to 59.87 deg once the foot brought the fold currents down (stability bench, fast_hot), against a limit of 60 deg. Across the variants we ran, the margin followed the OTA's gm at ff 70 C (1.29, 1.25 and 1.22 nS gave 60.02, 59.80 and 59.87 deg, and longer sinks 59.76 deg) more than the mirror's pole, and a smaller mirror gave back only 0.07 deg.

The gm was lost at a1 and a2. With a 10u/10u pair in the well on the tail, each drain junction leaks about 10 pA at ff 70 C with a conductance near 30 pS, which takes a share of the signal from the cascodes, whose gm is only 0.5 nS at 18 pA. The same wide drain passes a few pA of gate current, which a unity-gain buffer turns into a -3 mV offset. A pair of two 5u/10u segments keeps the 100 um2 and halves both: gm at fast_hot is 1.31 nS, the buffer's offset -0.48 mV, and the highpass margin 60.96 deg, with G2's loop pole up from 252 to 321 Hz because the overlap capacitance at H halves as well. The margin is still only 1 deg, and it belongs mostly to the filter (the gate load at H, the capacitor ratio).
