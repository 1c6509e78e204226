# An unknown clock state in the search deck

The search deck (benches/common/calibrate.inc) brought the clock, rst_n, cal_en and the comparator's output into the logic through one adc_bridge with in_low and in_high 50 mV either side of half the supply. Between the two the bridge's output is unknown (x), and Icarus takes both 0 to x and x to 1 as rising edges. A clock edge rises through that band in about 80 ns, and where a time point of the transient fell inside it the logic counted two clock periods for one.

The full CI run of commit ec79d3a showed it as a time: the search ended at 54.521 ms at typical, slow_cold and both crossings, but at 54.277 ms, one clock period earlier, at fast_hot. The same deck with the logic's inputs dumped (`eprvcd clk cmpd rst_n cal_en`, run by hand at fast_hot) had clk go 0, x, 1 at 16.237 ms, and the comparator's output pass through x twelve times. The hand run of the crossings at ff, 1.08 V and 70 C had the same early end (54.28 ms, doc/crossings.md).

## Fix

The bridge has one threshold, at half the supply, so it never gives x (calibrate.inc and cosim_smoke.sp). The search now dumps the logic's inputs to logic.vcd and the calibration, top and thd benches fail if any of them was ever unknown (measure.vcd_unknowns, tested on a known dump and on missing and garbled ones). Hand runs of the CI run's own search decks with only the bridge changed:

| Point | Before (CI run of ec79d3a) | One threshold |
|---|---|---|
| typical | code 10, 54.521 ms | code 10, 54.521 ms |
| slow_cold | code 10, 54.521 ms | code 10, 54.521 ms |
| fast_hot | code 16, 54.277 ms | code 16, 54.521 ms |
| slow_cold at 70 C | code 25, 54.521 ms | code 25, 54.521 ms |
| fast_hot at 0 C | code 5, 54.521 ms | code 5, 54.521 ms |
| ff, 1.08 V, 70 C, bcs | code 16, 54.28 ms (doc/crossings.md) | code 16, 54.521 ms |

None of the six dumps holds an unknown input, and every search now ends at the same time. The codes did not move, so the extra edge was not the cause of the 2 LSB miss at ff, 1.08 V and 70 C.
