# Large comparator mirror stalled the search at ff 0 C

To cut the comparator's trip error spread, the mirror was made two 0.3u/60u units a side (36 um² a side against 3 um²), with MN as one more such unit and everything else as before. In the comparator bench this worked at every corner, with no early trip at fast_hot (doc/failures, longer comparator mirror).

| Corner | Offset | Delay | Trip error | Trip error sigma | Supply on | Capacitance on inn |
|---|---|---|---|---|---|---|
| typical | 0.91 mV | 59.6 us | 2.28 mV | 1.47 mV | 9.2 nA | 32 to 54 fF |
| slow_cold | 1.03 mV | 61.7 us | 2.37 mV | 1.50 mV | 8.0 nA | 32 to 59 fF |
| fast_hot | -0.67 mV | 67.8 us | 2.60 mV | 1.45 mV | 16.7 nA | 33 to 46 fF |

The nominal figures are from `signoff sim signoff/hubal.toml comparator --corner typical,slow_cold,fast_hot`, and the sigmas from the same command with `--samples 8 --seed 11` (offset sigma 1.32, 1.43 and 1.25 mV). The old cell gave 2.25 and 2.99 mV at typical with that seed.

The whole-IP search did not survive it. `signoff sim signoff/hubal.toml calibration --corner fast_hot --samples 0 -j 2` ran the search at ff 1.32 V 70 C through (54.52 ms, code 19 against a best code of 16), but its point at 0 C stopped with "timestep too small" at 14.995 ms, with the ramp node 1.5 mV below the threshold, so at the first decision. The run at slow_cold (`--corner slow_cold --samples 0 -j 1`) searched through at 70 C (code 28 against 26) and at 0 C (code 13), but the held operating point of its edge sweep at code 9 fell back to a transient op, also with the 1e13 ohm shunts of its retry. The same held deck with the old comparator converges directly, and clamping x1, x2 or y to vss with pd high did not help. The searches also landed two to three codes above their best, because the delay adds 1.5 to 2.5 mV to the threshold that the search sees.

With the old cell, `signoff sim signoff/hubal.toml calibration --corner fast_hot --at temp=0 --samples 0 -j 1` ran the same search through to code 6 (54.52 ms), so the stall comes from the large mirror. Its cause was not found. The cell has no series stack, so it is not the floating inner node of doc/failures, comparator decisions stalled the transient. The cell went back to the 0.15u/10u mirror, and the bench keeps the trip error and input capacitance figures.
