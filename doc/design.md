# Hubal design notes

Hubal is a gm-C bandpass made of one OTA, repeated fourteen times, biased in weak inversion from a 5-bit current DAC. Ten OTAs form the filter and four form the calibration replica. The filter's corners follow gm/C, and gm follows the tail current over UT, so a search that sets the tail current against a clock-defined time constant puts the edges where they belong at any corner. All figures here come from the schematic, in the runs of `signoff sim` named beside them.

## The OTA

The kit's long sg13_lv_nmos is a low-threshold device at these currents. At zero Vgs a 10 um long NMOS conducts about 0.9 nA per square at tt 27 C and 13 nA at ff 70 C, so an NMOS diode at tens of picoamps sits at Vgs = Vds of a few millivolts, in triode, and a saturated copy of it carries several times its current. The symmetrical cascode OTA of the reference paper needs exactly such a diode in its lower mirror. We keep its idea, both input branches folded into one output through cascodes, but fold with a PMOS-input pair into NMOS sinks and close the loop with a PMOS mirror, whose diode does stay saturated (doc/failures, NMOS diodes at tens of picoamps).

| Device | Size | Current at code 12 | Why |
|---|---|---|---|
| tail MT | 5 x 2.2u/10u PMOS | 88 pA | sets gm; W/L 0.044 keeps its bias diode saturated at ff 70 C; 110 um2 for gm matching |
| pair M1, M2 | 10u/10u PMOS, well on the tail | 44 pA each | offset and flicker; the well on the tail keeps its junction leakage out of the fold |
| sinks MS1, MS2 | 8 x 0.3u/10u NMOS | 66 pA each | W/L 0.004 so nbias stays above vss at most corners; they set only the offset |
| cascodes MC, MP | 0.5u/5u | 22 pA | output resistance, gain 72 dB at typical |
| mirror MM1, MM2 | 8 x 0.4u/10u PMOS | 22 pA | W/L 0.005 keeps the diode saturated; 32 um2 for the matching of half the signal path |

gm is 1.37 nS at typical 27 C and 1.14 nS at typical 70 C, with a linear range (gm down to half) of 31 and 46 mV (ota bench, `signoff sim signoff/hubal.toml ota --corner typical`, and the same with `--at temp=70`, schematic).

Thin-oxide gate current matters at these levels. A 100 um2 PMOS gate draws 0.4 to 2 pA at the biases used here, an on NMOS switch far more. Bias diodes therefore run at several times the current of the devices they feed, and the ramp node of the replica sees only small gates (doc/failures, gate current on the bias lines).

## Bias and DAC

iref (10 nA) runs into the reference diode MR, and MRO copies 0.3 of it into MPR, eleven DAC units in parallel, which sets the PMOS gate line pref so that every unit carries 0.27 nA. The DAC gives Itune = (40 + code) x 0.27 nA into the NMOS diode MT. MTO copies Itune/8 into the pbias diode MPB, which has the W/L of 20 tails, so that each tail gets Itune/160. nbias cannot come from a diode, so a replica sink whose drain is held by an NMOS follower sets it, with a 0.3 pF dominant pole. ncas and pcas come from diode stacks that copy the OTA devices they bias.

Every OTA takes its tail from this one chain, so a mismatch error anywhere in it moves all tails, and both band edges, together. No calibration corrects it in the mismatch row, so the chain is sized for a common sigma of the tail current under 1.5%. In weak inversion 1 mV of threshold is 3% of current, which makes that a matter of gate area: each NMOS diode and copy has 375 to 450 um2 and the PMOS diodes 110 and 352 um2, every copy its own instance.

Ratios are set by numbers of identical segments, in series and in parallel, and never by width. The kit's current per square at a given Vgs moves with width. At tt 27 C an NMOS segment of 2.5 um width conducts 8% more per um of width than one of 0.5 um, and a PMOS segment of 2.2 um 10% less than one of 1 um (DC hand run of single 10 um segments), so a wide diode against a narrow copy would be off by that much. MR keeps the 0.5 um segment and W/L of 1/60, so that MPD in the nbias loop keeps its ratio to it.

| Device | Size | Current, code 12, typical | Why |
|---|---|---|---|
| MR | 5 parallel stacks of 15 x 0.5u/10u NMOS, 375 um2 | 9.9 nA | reference diode, W/L 1/60 for MPD |
| MRO | 3 parallel stacks of 30 x 0.5u/10u NMOS, 450 um2 | 3.0 nA | 0.3 of iref for 11 units; its area is about that of MR, which minimises the ratio's sigma for the total |
| MPR | 11 x 1u/10u PMOS | 3.0 nA | the DAC unit, so pref copies exactly; 11 units rather than 5 halve its error against the 52 units on at code 12 |
| MB, MU0 to MU4 | 71 x 1u/10u PMOS | 0.27 nA a unit | 10 um2 units, unchanged |
| MT | 2 parallel stacks of 10 x 1u/10u NMOS, 200 um2 | 14.1 nA | Itune diode, W/L 0.02 keeps it saturated at ff 70 C |
| MTO | 40 x 1u/10u NMOS in series, 400 um2 | 1.76 nA | Itune/8 |
| MPB | 8 parallel stacks of 2 x 2.2u/10u PMOS, 352 um2 | 1.76 nA | the tail's own segment, W/L of 20 tails |
| CPREF, CIREF | 2 pF, 1 pF cap_cmim | | hold pref and iref when the comparator switches |

The mismatch of the chain alone was measured in hand runs with mismatch only in hubal_bias and hubal_dac, 60 seeded samples each, reading the tail through a copy without mismatch. The bias bench does the same for the whole chain (`signoff sim signoff/hubal.toml bias --corner typical --samples 20 -j 2`), since its tail copy draws no mismatch.

| Mismatch in | Sigma of the tail, first cut | Sigma of the tail, now |
|---|---|---|
| MT, MTO | 2.56% | 0.70% |
| MR, MRO | 1.99% | 0.62% |
| MPR and the DAC units | 1.04% | 0.64% |
| MPB | 0.72% | 0.41% |
| whole chain | 3.33% | 1.10% (120 samples) |
| whole chain, bias bench, its 20 samples | | 0.70% |

With this chain the mismatch bench (`signoff sim signoff/hubal.toml mismatch --samples 20 -j 2`, typical, schematic) gives the lower edge from -2.17 to +6.06% (sigma 2.57%) and the upper from -2.91 to +3.26% (sigma 1.51%), against -5.7 to +10.7% and -7.5 to +8.6% before. The part common to both edges (sigma of their mean error) fell from 3.66 to 1.80%, and the differential part (sigma of half their difference) is 1.10%, as before. Most of what is left in the lower edge is the highpass OTAs' own mismatch, which the chain does not reach. Taking the differential part as the OTAs' own errors, the highpass section adds about 2.1% of its own and the paired lowpass section about 0.5%.

The larger gates cost gate current at ff 70 C, where the kit's NMOS gate current is about ten times that at 27 C. There MR receives 9.6 of the 10 nA and MT 15.2 of 15.5 nA, and the tail at code 12 is 94.7 pA at fast_hot against 104.2 pA in the first cut. The search makes up the difference with about four more codes, and the tail per code at ff 70 C stays above that at ss 70 C, where the wcs crossing needs the most current. At typical the loss is about 1%.

The larger MRO current adds 1.6 nA to the supply. The bias bench's supply reads 5.80 nA at typical against 4.20 nA before, which puts the IP near 65.1 nA.

| Figure (bias bench, code 12) | typical | slow_cold | fast_hot | ss 1.32 V 0 C | ff 1.08 V 70 C |
|---|---|---|---|---|---|
| divide ratio (160 tail / Itune) at codes 0, 12, 31 | 0.962, 0.966, 0.971 | 0.985, 0.987, 0.988 | 0.998, 0.980, 0.964 | 0.988, 0.990, 0.990 | 0.970, 0.956, 0.946 |
| tail current | 85.5 pA | 87.4 pA | 94.7 pA | 88.0 pA | 86.9 pA |
| sink ratio | 0.738 | 0.726 | 1.179 | 0.727 | 1.246 |
| Itune | 14.17 nA | 14.17 nA | 15.47 nA | 14.22 nA | 14.56 nA |
| unit current (code 0 / 40) | 272.4 pA | 272.5 pA | 297.9 pA | 273.4 pA | 280.3 pA |
| tail_left_pct | 0.002% | 0.001% | 0.03% | 0.19% | 0.02% |
| bias block supply | 5.80 nA | 5.90 nA | 5.49 nA | 5.93 nA | 5.05 nA |

| Figure (dac bench, 70 C) | typical | slow_cold | fast_hot | ss 1.32 V | ff 1.08 V |
|---|---|---|---|---|---|
| current at codes 0, 12, 31 | 11.04, 14.34, 19.57 nA | 10.99, 14.28, 19.49 nA | 11.59, 15.02, 20.46 nA | 11.05, 14.35, 19.58 nA | 11.21, 14.55, 19.83 nA |
| LSB | 0.275 nA | 0.274 nA | 0.286 nA | 0.275 nA | 0.278 nA |
| off-switch leakage | 3.0 pA, 0.011 LSB | 1.4 pA, 0.005 LSB | 10.4 pA, 0.036 LSB | 2.4 pA, 0.009 LSB | 6.0 pA, 0.022 LSB |

The bias bench is run with `signoff sim signoff/hubal.toml bias --corner CORNER`, the crossings with `--corner slow_cold --at vdd=1.32` and `--corner fast_hot --at vdd=1.08`, and the dac bench the same way. The dac bench always runs at 70 C, where the off-switch leakage is largest. tail_left_pct is the share of a step from code 12 to 13 that is left 1 ms after it, and 1.8% would mean a time constant of 0.25 ms.

## Filter

The highpass is the four-OTA loop of the plan, with G3 inverting. The lowpass is the damped two-integrator loop with every stage doubled. CA and CB are 36.5 and 18.25 pF, C3 and C4 are 24.3 and 48.6 pF, and C4 sees the 2 pF load as well. There is no CH: the gates at H already put the G2 loop pole near 250 Hz.

## Calibration

The replica's four OTAs integrate a 15 mV step from the ladder onto CR (3.98 pF). A trial resets CR, ramps for 16 clocks, swaps the replica inputs and disconnects CR for 4 clocks while the OTAs settle, reconnects CR flipped and ramps for 16 more. The flip cancels the replica's offset and any constant leakage on the ramp node to first order. The comparator then says whether the ramp passed Vth = 150 mV, and a pass clears the trial bit. Five trials after 16 clocks of warm-up take 221 clocks, 54 ms.

The logic's outputs reach the switches and the DAC through kit buffers, and the comparator reaches the logic through another. When pd is high, the comparator's output is clamped to vss, its bias is cut and the replica's tail and sink lines are parked at the rails.

## Known weaknesses

- slow_cold does not simulate as a whole IP. The operating point of hubal_top at ss 1.08 V 0 C fails every stepping method and ngspice's transient fallback leaves the bias chain off (pbias 0.97 V, nbias 1 mV), while the bias bench, which starts from a transient, and the ota bench are fine at that corner. The transients of the whole IP stop there with "timestep too small" at 16 ms.
- At fast_hot the output noise is 134 uVrms and the THD -38 dB, both outside the limits, and the search lands 2 LSB from the best code.
- At ff 70 C nbias clamps near vss, so the sinks carry about 1.1 times the tail instead of 0.75. The fold current grows, which costs power and noise at that corner only.
- The comparator's input pair is small (4u/4u) to keep gate current off the ramp node, so its offset sigma is near 1 mV, not 0.5 mV.
- The logic's leakage in the supply figure is that of its netlist held after a reset, not in its done state.
