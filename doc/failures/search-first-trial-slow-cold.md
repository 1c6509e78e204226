# First trial of the search at slow_cold

At slow_cold the search kept the MSB and cleared every later bit, so it ended at code 16 against a best of 10. A rerun of the calibration bench's search deck with the replica, comparator and switch nodes saved (the deck of `signoff sim signoff/hubal.toml calibration --corner slow_cold`, extracted core, run by hand with extra `save` lines) showed the symptom. The later trials behaved as designed: in the flipped ramp the replica output r fell through the threshold 0.401 V after 1.00 ms at code 24, 1.54 ms at 20, 1.86 ms at 18 and 2.03 ms at 17, well inside the 3.9 ms window. In the first trial, at code 16, r fell only from 0.536 to 0.447 V within the window, so the MSB was kept. Its first, rising ramp was also about a third of the later ones (0.045 V against 0.12 V).

We first took the replica's power-down for the cause and kept its sinks on nbias after done. The search still ended at 16, and a second rerun with the bias lines saved showed the real cause. nbias stayed near 0 V until 2.4 ms after the supply ramp began and reached its final 0.35 V only at about 7 ms, because the nbias loop's compensation capacitor CC went to vss and the replica branch (about 120 pA) had to charge its 0.6 pF to nearly 1 V before the follower turned on. Until then every sink was off, so the OTAs' fold nodes rose, and they came back only at the fold's net current of about 15 pA. The first trial, from 6.5 to 16.4 ms, ran with the replica's OTAs still recovering. That first experiment was dropped, since the specification powers the replica down at done.

The fix ties CC to vdd instead of vss. The supply ramp then lifts the replica node with it, nbias is up within 0.8 ms, and every bias line has settled by about 4 ms (ncas last), well before the first trial. The loop's small-signal behaviour is the same, since vdd is an AC ground. With this change and the comparator's own bias (comparator load on pref changes with pd), the search at slow_cold ended at code 9 against a best of 10, 7.91 and 11.49 Hz, with CR still at 3.63 pF (`signoff sim signoff/hubal.toml calibration --corner slow_cold`, extracted core).
