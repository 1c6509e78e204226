# Gate current in the bias block

In the first two cuts of hubal_bias the OTA sinks came out at 0.65 and 0.69 of the tail current at typical instead of 0.75, and in the first the tail itself was 6% low. The replica feed was three 20-segment stacks of 2.2u/10u (1320 um² of gate on pbias), and in the second cut the nbias follower was 20 segments of 0.5u/10u on the replica drain. Thin-oxide gate current is about 20 fA/um² for a PMOS at Vsg = 0.2 V and near 0.1 pA/um² for an NMOS at Vgs = 0.2 V, both at 27 C. That cost the 66 pA replica feed about 8 pA in its own channel and the follower took several pA more from the replica drain. The fix keeps gate area small wherever the current is tens of pA. The replica feed is now one 1.6u/10u stack of 5 (80 um²), the follower is 0.3u/10u x 8 (24 um²), and the NMOS diodes are 2 or 3 segments. The pbias diode runs at Itune/8 so the 2000 um² of tail gates on that line cost about 2.5%. The typical sink ratio is now 0.74 and the tail is 0.975 of Itune/160 with every OTA's gate load in the bench.
