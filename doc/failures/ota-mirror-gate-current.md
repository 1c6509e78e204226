# Mirror gate current at ff 70 C

At ff 70 C the OTA mirror's Vsg is only 0.13 V at 22 pA, which leaves its diode side 3.6 UT of Vsd and puts the mirror cascode MP1 in triode. We tried a mirror of 24 x 0.15u/10u (W/L 0.0006) to raise its Vsg to 0.19 V. The gate current of the two mirror stacks, which flows into b1 and is taken from the diode's current, rose from 1.6 to 4.7 pA, and the buffer's offset at fast_hot went from -4.5 to -7.1 mV (ota bench, fast_hot). The typical ota bench with that mirror also stopped with "timestep too small" at iref. We went the other way: 6 x 0.3u/10u keeps W/L 0.005 with 18 um2 of gate, which halves the gate current and raises the mirror pole, at a small cost in the mirror's matching (about 0.75% of gm, sigma).
