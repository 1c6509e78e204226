# Operating point of the nbias loop deck at ss

With the drawn OTAs as its fourteen loads, the stability bench's nbias-loop deck fell back to a transient operating point at slow_cold, with the reference diode at 0.2% of iref (`.ci/run` on a clean clone). It converged on the schematic OTAs (74.4 deg). Seeding it with the bias block's nodesets from the highpass loop's solution, which converges at the same corner, still ended in a transient fallback. The bench fails there instead of printing a margin, and the stability row stays open at slow_cold; the filter's own loops give 61.9 deg at that corner.

A start solved with the node shunts lowered from 1e14 to 1e13 ohm, which mended the edge sweep's held point, did not help here: that .op also fell back to a transient, with the reference diode at 0.5% of iref, and at 1e12 ohm at 5%.
