# Search two codes low at ff, 1.08 V and 70 C

With CR at 3.70 pF the search at ff, 1.08 V, 70 C and bcs passives ended at code 16, where the code that best sets the edges is 18 (doc/crossings.md). Both edges stayed inside their limits (7.76 and 11.59 Hz), but the calibration code row allows one LSB.

## Cause

The search truncates: it keeps a trial bit only while the ramp has not passed the threshold by the window's end, so it ends at the highest code whose ramp is still too slow, while the best code is the nearest one. Over the seven points run with CR at 3.70 pF (the CI run of commit 44858ef and the two hand-run crossings) the search sat 1, 0, 0, 1, 0, 2 and 0 LSB below the best code (typical, slow_cold, fast_hot, ss 70 C, ff 0 C, ff 1.08 V, ss 1.32 V), about 0.6 LSB low on average. At ff, 1.08 V the search's own decisions were close to a boundary: the CI run's search deck with only the supply changed to 1.08 V was run by hand, and in its fifth trial (code 17) the ramp reached the threshold within about 0.1% of the window's end, against about 4% short at code 16 in its first trial. The replica there is about 1 LSB slower than at fast_hot, against about 1.2 LSB for the filter's centre frequency, so a small tracking error and the truncation together gave 2 LSB.

The clock's unknown state in the search deck was ruled out first (doc/failures, an unknown clock state in the search deck): with it mended the search still ended at code 16.

## Fix

CR is 3.75 pF (a 50 um square instead of 49.7 um), 1.2% more, which moves the threshold about 0.6 LSB up. Hand runs of the CI run's search decks with only CR changed (`ngspice -b` in copies of the run folders; the best codes are the calibration bench's, since the filter did not change):

| Point | Best code | 3.70 pF | 3.75 pF |
|---|---|---|---|
| typical | 11 | 10 | 11 |
| slow_cold | 10 | 10 | 11 |
| fast_hot | 16 | 16 | 16 |
| ss, wcs, 70 C | 26 | 25 | 26 |
| ff, bcs, 0 C | 5 | 5 | 6 |
| ff, bcs, 1.08 V, 70 C | 18 | 16 | 17 |
| ss, wcs, 1.32 V, 0 C | 9 | 9 | 9 |

Every point is now within one LSB, two of them above the best code and one below.

The crossing bench then ran the whole search with CR at 3.75 pF at both crossings, at 0 and 70 C (`signoff sim tools/crossings.toml calibration --corner ss_high_supply,ff_low_supply -j 6`, commit c51b564, schematic of the blocks other than the OTA and DAC): code 9 against 9 and 25 against 25 at ss, 1.32 V; code 6 against 6 and 17 against 18 at ff, 1.08 V, with the edges at 7.91 and 11.81 Hz at ff, 1.08 V, 70 C.
