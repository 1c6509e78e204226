# Operating point of the whole IP with the larger bias chain

The first sizing of the larger bias chain had MR as five stacks of 15 segments and MRO as three stacks of 30 (375 and 450 um2). With it the calibration bench at the ss, wcs, 70 C crossing (`signoff sim signoff/hubal.toml calibration --corner slow_cold --at temp=70`, schematic) exited with "no crossing of the level". The search itself ran and landed on code 29, and the edges at codes 27 to 31 were sound, but the `.op` ahead of the untrimmed edges at code 12 failed gmin and source stepping alike. ngspice then fell back to its transient state, and the highpass read a flat gain of 0.02. A hand `.op` of the same deck from scratch showed the same, while the first cut's chain converged there by source stepping, and so did each half of the new chain alone (the new reference mirror with the old divide-down mirror, and the other way round).

The whole IP's operating point is marginal at these currents, and every stack of 10 um segments adds nodes that carry picoamps. We cut the reference mirror to four stacks of 12 and two stacks of 20 (240 and 200 um2), which also halves the gate current that iref loses at ff 70 C. The chain's tail sigma rises from 1.10 to 1.33%, still inside its 1.5% budget, and the calibration bench at that crossing runs through again (code 29, the best code, edges 8.05 and 11.97 Hz, 54.5 ms). This is not a cure for the fragile operating point of the whole IP, which stays open as a known weakness.
