# Comparator second stage at its leakage floor at ff 70 C

The calibration search at fast_hot (`signoff sim signoff/hubal.toml calibration --corner fast_hot --at temp=70`, schematic) ended at code 0 while the best code was 11, so every trial cleared its bit. In the first trial the comparator's output rose at 13.5 ms with the ramp node r still 53 mV above the threshold tth (0.539 against 0.486 V). Before that, y sat at 0.71 V with x2 at 2 mV: the second-stage NMOS MN (0.15u/10u, the smallest single device) leaks about as much at ff 70 C with its gate at the floor of x2 as the four DAC units of MB source (1.1 nA), so y never reached the rail and the output NOR sat at its threshold. The comparator bench at fast_hot found no trip at all over its 40 mV ramp, with y at most 96 mV.

MB now has 8 units (2.2 nA), between MN's current at the floor of x2 (about 1.1 nA) and at balance (about 4 nA). The comparator bench gives an offset of -0.38 mV and a delay of 40 us at fast_hot, and the search at fast_hot lands on the best code. With 8 units the search at typical stopped with "timestep too small" at 15.73 ms, at the first decision (`signoff sim signoff/hubal.toml calibration --corner typical --at temp=27`), where four units had run through. The same deck with a 10 us maximum step instead of 20 us ran through to code 12, so the search now runs at 10 us. The window for MB is only a factor of four wide at ff 70 C, and a second stage whose pull-down is not at its leakage floor is still needed.
