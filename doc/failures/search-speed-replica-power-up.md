# Faster search transient stopped at the replica power-up

We tried to cut the CPU time of the calibration search deck (benches/common/calibrate.inc) without changing what it measures. At typical it takes 17077 accepted and 2286 rejected steps, 52549 Newton iterations and 644 s of CPU time on one thread, and its figures match the last CI run exactly (code 9, time_ms 54.521). Most of the matrix time is device loading (83 %), so the CPU time follows the iteration count.

## Where the steps come from

The steps of the typical run were sorted by their position in the 244 us clock period.

| Source | Accepted steps |
|---|---|
| Supply ramp before the clock starts (0 to 1.1 ms) | 177 |
| Maximum step of 10 us between clock edges | about 23 per period, 5500 in all |
| Restart after the clock's rising edge (1 us edge, two breakpoints) | about 12 per period |
| Restart after the clock's falling edge | about 11 per period |
| Logic output changes: the kit buffers switching 1.18 to 1.25 us after the edge | 3017, median step 0.23 ns |
| Other extra steps in the periods where the logic outputs change | about 2400 |
| After the clock stops at 60 ms | 418 |

A quiet period costs 46 steps, the 33 periods with output changes cost 56 to 456 each, and most rejected steps fall in those periods too. The pace source (10 us triangle) sets a breakpoint only at its first corner (checked with a small deck of the source alone), so the 10 us steps come from the maximum step of the `tran` line. ngspice's smallest step is 1e-11 of the maximum step, and a maximum step of 20 us had stopped the whole search with "timestep too small" before (see "Operating points at picoamp currents"), so it was measured here over 12 ms only.

## What was measured

Each variant ran the typical deck for the first 12 ms, which covers the supply ramp, the replica power-up at 2.57 ms, the warm-up and the first reset and ramp. The CPU times are on a shared machine, so the iteration counts are the better measure.

| Variant (search deck only) | Result at 12 ms | Newton iterations | Accepted steps |
|---|---|---|---|
| As committed | ran, 122 s | 9497 | 3128 |
| Clock and logic-output edges of 5 us | ran, 128 s | 9053 | 2864 |
| Logic-output edges of 10 ns | ran, 122 s | 8879 | 3040 |
| Maximum step 20 us | ran, 105 s | 8550 | 2649 |
| `itl4=30` or `itl4=100` | ran, identical to the committed deck | 9497 | 3128 |
| `chgtol=1e-15` | ran, 114 s | 8224 | 2778 |
| `xtrtol=3` | ran, 116 s | 8471 | 2840 |
| `xtrtol=7` | "timestep too small" at 2.566 ms, node iref | | |
| `chgtol=1e-14` | "timestep too small" at 2.566 ms | | |
| Clock from a `d_source` file, no analog clock edges | ivlng stopped with "time reversal in Icarus Shim VPI" at 6.47 ms | | |

The variants that ran kept the outputs and the tail copy current within 0.04 % of the committed deck over the 12 ms. None of them saves more than 14 % of the iterations, and a factor of 1.7 needs about 41 %.

Two clock changes were then run for the whole 64 ms. Clock edges of 5 us with a 5 us low phase together with `chgtol=1e-15` stopped with "timestep too small" at node iref at 2.570 ms, at typical and at slow_cold. A clock of one 10 us rise and one 10 us fall a period (three breakpoints instead of four) stopped the same way at slow_cold at 2.821 ms, also with 10 pF in place of the 1 pF on iref, and ran through its first 6 ms at fast_hot. At typical it ran the whole 64 ms in 428 s (30621 iterations), but the logic saw only about 55 % of the clock edges: the replica powered up one period late, the trials started 18.3 ms apart instead of 10.0 ms, and the search ended at code 4 with the replica still powered at 64 ms. Why the input bridge lost those narrow pulses was not looked into.

## A clock with no step restarts

A later trial kept the logic's clock edges where they were and took the step restarts out of them: a 4.096 kHz sine of 0 to vdd, phased so that its mid crossings fall at the midpoints of the old 1 us edges, in series with a 1 mV triangle (a repeating PWL) whose corners fall on those crossings, so that a time point lands on each crossing while the corners stay 122 us apart (the step after a breakpoint is a tenth of the gap to the next one, here above the 10 us maximum). The clock's bridge got equal thresholds at vdd/2, since a bridge with a hysteresis band hands the logic an unknown state on a slow edge, and Icarus counts both 0 to x and x to 1 as rising edges: with the band kept, a triangle clock ran the search at twice the clock rate and ended at code 31 after 27.2 ms. A first triangle made by a PULSE source with no flat top set no breakpoints after its first period (checked with a deck of the clock alone), so its edges reached the logic up to 6 us late; the PWL form puts them within a nanosecond of the old ones.

Each run below is the CI run's own search deck of commit ec79d3a at that point, with only the clock changed, run by hand with `ngspice -b` on a shared machine.

| Point | Committed deck | Sine clock with PWL marks |
|---|---|---|
| typical | code 10, 54.521 ms, 52836 iterations, 538 s CPU | code 10, 54.521 ms, 44152 iterations, 454 s CPU |
| fast_hot | code 16, 54.277 ms (CI run) | code 15, 54.521 ms, 38583 iterations |
| slow_cold | code 10, 54.521 ms (CI run) | "timestep too small" at 2.566 ms, node iref |
| slow_cold at 70 C | code 25, 54.521 ms (CI run) | "timestep too small" at 2.566 ms |

The clock saves about 16 % of the Newton iterations at typical, but at ss the replica's power-up failed as before, also with `itl4=100`. With the old pulse clock kept for the first eight periods (to 3.05 ms) and the sine after it, both ss points passed the power-up and stopped with "timestep too small" at node iref at 12.34 ms instead. At fast_hot the committed deck ends its search one clock period earlier than at the other corners and one code higher than the sine clock; which of the two decks the logic follows more truly was not settled. calibrate.inc keeps the pulse clock.

## Cause

When the replica powers up (2.57 ms in the committed deck), the iref node needs steps near 1e-16 s, right at ngspice's smallest step for a 10 us maximum step. The committed deck passes there at the three corners and two crossings of CI, but any change to the step history before that moment (other clock edges, a looser truncation tolerance) can send it below the smallest step. The digital clock fails for another reason: its events run ahead of the analog time, and when a step is rejected and backed up, the co-simulated logic is asked to go back in time, which Icarus cannot do.

## Fix

None yet. calibrate.inc is unchanged. A faster search first needs the power-up of the replica and the reference node to converge with margin, so that the step history before it no longer decides whether the run finishes.

## CI time on a slower machine

The full CI run of commit e9c90b5 took 39 minutes against the 30 that the specification aims at. Its figures equal those of the run of commit c51b564 (27 minutes), whose decks were the same, but every bench ran 1.4 to 1.7 times longer, the short noise and mismatch benches too, and a lone search of the recalibration bench took 15.3 minutes. The benches' CPU time in that run is about 13700 s, 29 minutes on eight cores before the build, the faults check and hubal_core, so the aim needs a faster search on such a machine. It is not met yet.
