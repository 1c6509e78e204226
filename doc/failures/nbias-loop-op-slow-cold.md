# Operating point of the nbias loop deck at ss

With the drawn OTAs as its fourteen loads, the stability bench's nbias-loop deck fell back to a transient operating point at slow_cold, with the reference diode at 0.2% of iref (`.ci/run` on a clean clone). It converged on the schematic OTAs (74.4 deg). Seeding it with the bias block's nodesets from the highpass loop's solution, which converges at the same corner, still ended in a transient fallback. A start solved with the node shunts lowered from 1e14 to 1e13 ohm, which mended the edge sweep's held point, did not help either: that .op also fell back, with the reference diode at 0.5% of iref, and at 1e12 ohm at 5%.

## Cause

The deck was cut down by hand at slow_cold, one .op each (the same header, cells and nodesets as the bench):

| Variant | Result |
|---|---|
| as in the bench, 14 drawn OTAs on nbias, bias nodesets | every stepping method failed, transient fallback |
| lbreak replaced by a 0 V source | the same |
| 14 OTAs, no nodesets, abstol 1e-12 | the same |
| no OTAs on nbias | solved (with and without nodesets) |
| 1 OTA, or 7 OTAs, on nbias | solved by gmin stepping |
| 14 OTAs with their sink gates on a unity VCVS copy of nbias | solved by gmin stepping |
| 14 OTAs on nbias, every node seeded from the row above | solved directly, in 4 s |

So the loop break is not the cause, and no node floats: the loop and every load solve on their own. The .op fails only when all fourteen drawn OTAs sit on nbias with their internal nodes starting at zero. The earlier seeds came from a filter deck that has only ten OTAs and named none of the loads' nodes, so about 1200 nodes still started cold. The circuit is not at fault. The point found with every node seeded agrees with the filter loops' own solution (nbias 0.3499 V, replica 0.6789 V), and the loop margin is well above the row.

Note that the transient fallback cannot give a valid point in this deck, because the 1e12 H inductor and the 1 F break capacitor hold the follower's gate for far longer than the fallback's 10 us. It ended with the replica node 50 mV below nbias.

## Fix

The bench now first solves a held point in which the fourteen loads take their sink gates from a unity copy of nbias, and then solves the real deck with every node of that point as a nodeset. The real point must be reached directly, its bias lines must lie within 5 mV of the held ones, the reference diode must carry 10 nA within 5%, the follower must conduct, and the replica must sit within 1 mV of the follower's gate. A failure of any of these ends the bench.

`signoff sim signoff/hubal.toml stability --corner slow_cold` now gives 69.3 deg for the nbias loop (crossing at 768 Hz) and 61.9 deg for the worst loop (highpass). The figures at typical (61.3 deg) and fast_hot (60.3 deg) did not move.
