# Input pair well at vdd

At 70 C the ota bench at typical showed the output current clipping at 15 pA instead of 50 pA, and the replica ramp ran at 82% of its expected rate, so the search at typical 70 C ended at code 24 while the filter's best code was 13. With 0 V sources in a copy of the OTA, the pair drains carried 67 pA each against a 46 pA share of the tail. The extra 21 pA was drain-to-well junction leakage of the 10 um wide pair, whose well sat at vdd, 0.8 V above the drains, and it used up most of the fold current that the sinks leave for the cascodes. The pair's well is now tied to its sources, so that leakage comes out of the tail instead of adding to the drains, and the linear range at 70 C is back to 46 mV.
