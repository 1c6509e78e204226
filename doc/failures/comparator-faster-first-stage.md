# Faster first stage for the large mirror

With the mirror at two 0.3u/60u units a side and MN one such unit, the comparator's delay at the ramp's slope rose from 20 us to about 60 us at typical (2.3 mV of ramp instead of 0.77 mV). A run with MN at 0.3u/10u gave 8 us, so the 18 um² gate of MN on x2 is most of it. We tried to win the delay back with more current, keeping the current density in the mirror and its area a side constant, so that MN (one unit) gets smaller as the current rises. Both were hand runs of the comparator bench with the cell changed in the netlist.

| Variant | Tail | Mirror a side | MN | Delay, typical | Delay, fast_hot | Delay, slow_cold |
|---|---|---|---|---|---|---|
| first cut | 6 nA | 2 x 0.3u/60u | 0.3u/60u | 59.6 us | 67.8 us | 61.7 us |
| twice the current | 12 nA | 3 x 0.3u/45u | 0.3u/45u | 45.1 us | 83.0 us | 43.9 us |
| four times the current | 24 nA | 4 x 0.3u/30u | 0.3u/30u | 36.0 us | did not finish | did not finish |

Twice the current did not help at fast_hot. At four times the current the transient at slow_cold crawled at 10 to 30 ns steps from the step instance's decision on (1.65 ms) and the fast_hot run took 0.2 us steps near its end, and we stopped both after 20 minutes, where the first cut runs each corner in under two minutes. A comparator that slows the bench this much at a decision is a risk for the whole-IP search, which has already stopped at decisions before (comparator decisions stalled the transient).

We stayed at 6 nA. The delay is systematic and about the same at the three corners (2.3 to 2.6 mV of ramp), so it raises the threshold that the search sees by 1.5 to 2.5 mV against the old cell, about half an LSB (2.9 mV), rather than spreading it. In the whole-IP search this put the code two to three LSB above its best (doc/failures, large comparator mirror stalled the search at ff 0 C).
