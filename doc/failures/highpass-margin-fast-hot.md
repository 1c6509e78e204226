# Highpass margin at fast_hot

The highpass loop's phase margin at fast_hot was 60.02 deg with the first fold and is 59.87 deg with the foot (stability bench, fast_hot). The limit is 60 deg. Across the variants we ran, the margin followed the OTA's gm at ff 70 C (1.29, 1.25, 1.22 nS gave 60.02, 59.80, 59.87 deg, and longer sinks 59.76 deg), more than the mirror's pole. The gm falls with the fold current because the long sinks' 30 pS of output conductance at ff 70 C takes a share of the signal at a1 and a2 against the cascodes' gm. A smaller mirror (18 instead of 32 um2) gave back 0.07 deg. The loop sits on the 60 deg line at fast_hot with either fold, so it needs its own margin from the filter (the H node's gate load, or the capacitor ratio) rather than from the OTA.
