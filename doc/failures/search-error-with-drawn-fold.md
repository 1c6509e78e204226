# Search error with the drawn fold

The first run of the whole specification with the new fold, the larger bias chain and the drawn core (`.ci/run` on a clean clone, extracted OTA and DAC) ended the search at code 16 against a best code of 10 at typical and at 18 against 14 at fast_hot, 6 and 4 LSB off, and the typical lower edge at 9.06 Hz. CR had been sized for the first cut's OTA, whose linear range was 31 mV at typical against 22 mV now, so the replica's current at the 15 mV step compresses more, and the replica's tails and the comparator load the bias lines differently from before.

CR is now 0.912 of its first value (3.63 pF), between the ratios that the two corners asked for (0.894 at typical, 0.931 at fast_hot). The search then ends at 9 against 10 at typical and at 14 against 14 at fast_hot (`signoff sim signoff/hubal.toml calibration --corner C --at temp=T`, extracted core). The crossings of the same run asked for 0.957 (ss, wcs, 70 C) and 0.918 (ff, bcs, 0 C), so the error moves with temperature by more than one CR can absorb. The likely causes, not yet mended, are the comparator's power-down switches in the sources of its pref-gated devices, which move pref by 1.9 mV at ff 70 C between the search and use, and the replica's sink switches, which pass about 2.2 nA into nbias while calibrating at ff 70 C (doc/crossings.md). Moving the comparator's switches to the drains was tried and stalled its bench's powered-down instance with "timestep too small" at typical and slow_cold, so it was not kept.

At slow_cold the search keeps the MSB and clears every later bit (code 16 with both values of CR), which points at the comparator's decisions there rather than at CR. Its cause has not been found.
