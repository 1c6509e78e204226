# Longer comparator mirror

The model sweeps put the comparator's trip error at about 3.5 mV sigma at typical, most of it from the small NMOS mirror (two 0.15u/10u devices a side). We tried two 0.3u/20u devices a side, the same W/L with four times the area. In the comparator bench with the comparator on its own bias line, the offset at fast_hot went from 1.18 to 11.5 mV and the delay at the ramp's slope to -265 us, so the comparator switched long before its ramp reached the threshold (`signoff sim signoff/hubal.toml comparator --corner typical,slow_cold,fast_hot`). At typical and slow_cold it stayed within 0.3 mV. The change was dropped before any calibration run.

## Cause

The second-stage pull-down MN was left at 0.15u/10u, and at ff 70 C a narrow device conducts far more per square than a wider one. A DC sweep of single sg13_lv_nmos devices at Vds = 0.3 V gave these currents per square:

| Device | ff 70 C, Vgs 0 | ff 70 C, Vgs 0.1 V | tt 27 C, Vgs 0.1 V | ss 0 C, Vgs 0.1 V |
|---|---|---|---|---|
| 0.15u/10u | 67 nA | 649 nA | 41 nA | 1.2 nA |
| 0.3u/20u | 29 nA | 348 nA | 34 nA | 2.5 nA |
| 0.3u/10u | 24 nA | 295 nA | 24 nA | 1.5 nA |
| 0.3u/60u | 39 nA | 434 nA | 56 nA | 5.4 nA |

The inverse narrow-width effect makes the 0.15u device about twice as strong as the 0.3u/20u mirror at ff 70 C, and longer channels are stronger too, so the ratio between two geometries moves by a factor of three to four over the corners. With the 0.3u/20u mirror, x1 sat at 61 mV at fast_hot and x2 at 47 mV with the ramp still 4.6 mV above the threshold. MN at that gate voltage already sank more than the 2.4 nA of MB, so y was at 62 mV and the output was high before the crossing. At typical the two geometries are close, which is why only fast_hot failed.

We reproduced the figures above (11.5 mV, -265 us) with the old deck. A 0.3u/60u mirror with MN at 0.3u/10u failed the same way (11.9 mV, -282 us), because MN's W/L was then six mirror units.

## Fix

An MN of exactly one mirror unit follows the mirror at every corner. With a mirror of two 0.3u/60u units a side, MN as a third unit and MB's 8 units 1.45 times above MN's current at balance, the comparator bench gave -0.67 mV of offset and a delay of 67.8 us at fast_hot, and no early trip at any corner. That cell then stalled the whole-IP search at ff 0 C (doc/failures, large comparator mirror stalled the search at ff 0 C), so the mirror is as before. A later mirror must keep MN at the mirror's own unit.
