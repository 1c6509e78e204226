# Whole-IP operating point at typical

With the foot in the OTA, the operating point of hubal_top at typical (noise bench) and of the filter with its bias (stability bench) fails dynamic and true gmin stepping and source stepping, and ngspice's transient fallback ends in a false state (pbias 0.965 V, nbias 0.135 V, the filter's nodes near 0.3 V, peak gain 0.0005). The first cut came through source stepping at typical. It does not with either the new OTA or the new bias block alone, so the first cut's success was luck rather than margin. Seeding every node of the ten filter OTAs from the ota bench's operating point and running Newton without stepping did not converge either, nor did a 3 s transient operating point (both stopped with "timestep too small").

The OTA itself has no zero-current state that could hold the filter there. With both inputs and the output near vss it sources about 3.5 nA whatever the input, so a power-up transient leaves that region. The fast_hot operating point converges. The fix belongs with the operating-point method of the small-signal benches, which the whole IP needs at slow_cold already. Until then the stability bench reports the nbias loop at every corner, since that deck builds only the bias block, the DAC and fourteen OTAs with their outputs held.
