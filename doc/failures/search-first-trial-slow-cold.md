# First trial of the search at slow_cold

At slow_cold the search keeps the MSB and clears every later bit, so it ends at code 16 against a best of 10. A rerun of the calibration bench's search deck with the replica, comparator and switch nodes saved (the deck of `signoff sim signoff/hubal.toml calibration --corner slow_cold`, extracted core, run by hand with extra `save` lines) shows why. The later trials behave as designed: in the flipped ramp the replica output r falls through the threshold 0.401 V after 1.00 ms at code 24, 1.54 ms at 20, 1.86 ms at 18 and 2.03 ms at 17, well inside the 3.9 ms window, and each of those bits is cleared correctly. In the first trial, at code 16, r falls only from 0.536 to 0.447 V within the window and never reaches the threshold, so the MSB is kept. Its first, rising ramp is also about a third of the later ones (r rises 0.045 V against 0.12 V), so the replica's integrating current is still low in the first trial, about 9 ms after pd fell. The replica or its bias has not settled from power-down when the first trial starts.

The fix is to let the replica settle before the first trial, by a longer warm-up or a discarded first trial, within the 60 ms limit (the search takes 54.5 ms now, so about 22 clock periods are left), or to find and speed up the slow node. It is not made yet; the lower edge and the code error at slow_cold stay in signoff/pending.
