# Comparator bench stalled by its own abstol

The comparator bench did not finish at the two ss crossings (ss 1.32 V 0 C wcs, ss 1.08 V 0 C bcs). At the time of this note it did not finish at typical or slow_cold either: both runs (`signoff sim signoff/hubal.toml comparator --corner typical,slow_cold,fast_hot -j 2`) were still in their transient after 17 minutes and were stopped.

## Cause

The deck set `.options abstol=1e-14` after the header, which overrides the project's 1e-13. Its comment spoke of relaxing the default 1e-15, but the header has set 1e-13 since the first bench, so the line tightened the tolerance tenfold.

The deck was run by hand at ss_high_supply over its first 30 us, with every node saved, so that the run was bounded by a small number of points:

| Variant | Points in 30 us | Analysis time |
|---|---|---|
| as in the bench, abstol 1e-14 | 348 | 69 s |
| abstol 1e-14, powered-down instance xoff removed | 66 | 7 s |
| abstol 1e-13 (the header's) | 84 | 13 s |

With abstol 1e-14 the steps fell to a few ns and were repeatedly cut by eight, the pattern of Newton iterations that fail to converge rather than of truncation error, while the slowest ramp moved only a few microvolts a step. The likely reason is the powered-down comparator (pd high), whose tail, mirror and second-stage nodes (st, ts, x1, x2, sb, y) are held only by femtoampere leakage at 0 C, so that their currents sit at the 1e-14 A tolerance itself. Removing that instance or relaxing abstol gave the normal step. We left the cell as it is, because those nodes float in the IP after done as well, and only the Newton test suffers from them.

## Fix

The bench no longer sets abstol and runs with the header's 1e-13. Each corner now takes about 30 s. Leakage figures below about 0.1 pA are not resolved, which only touches the off-state and input leakages at the cold corners (0.04 to 0.5 pA).

| Corner | Offset | Hysteresis | Delay | Supply on |
|---|---|---|---|---|
| typical | -0.010 mV | 1.12 mV | 21.5 us | 7.2 nA |
| slow_cold | 0.041 mV | 1.17 mV | 21.4 us | 5.9 nA |
| fast_hot | 1.34 mV | 1.38 mV | -0.34 us | 202 nA |

At typical and slow_cold the figures agree with the design's table to within 0.3 us and 0.1 nA. At fast_hot the same deck with abstol 1e-14 gave 1.33 mV, -0.10 us and 202 nA, so the change from the table's -0.38 mV, 40.3 us and 115 nA is not from the tolerance. The negative delay means that the comparator switched before its ramp crossed the threshold, as it did at ff_low_supply (doc/crossings.md). This has not been looked into yet.
