# Transients with the foot

With the foot in the OTA and the new nbias loop, the thd bench stops with "timestep too small": at typical near 3.9 ms with trouble at the reference node iref (3.76 to 3.97 ms over three variants), and at fast_hot at 15.3 ms, at the first trial's decision. The first cut ran through both. We split the change to find its source, each run `signoff sim signoff/hubal.toml thd --corner typical`. The first cut's OTA with the new hubal_bias stops at 7.5 ms at iref, while the new OTA with the first cut's hubal_bias runs past the replica's power-up. A foot of 16 instead of 32 segments, and MPD back at 0.9 nA, each still stopped near 3.9 ms. So the stop comes from the new bias block's start-up (its nbias loop with 0.6 pF, the doubled replica feed and the pcas branch at the foot's current) meeting the reference node's known sensitivity when the replica powers up (doc/failures, operating points at picoamp currents), not from the fold itself. It is not fixed yet.
