# Hubal design notes

Hubal is a gm-C bandpass made of one OTA, repeated fourteen times, biased in weak inversion from a 5-bit current DAC. Ten OTAs form the filter and four form the calibration replica. The filter's corners follow gm/C, and gm follows the tail current over UT, so a search that sets the tail current against a clock-defined time constant puts the edges where they belong at any corner. All figures here come from the schematic, in the runs of `signoff sim` named beside them.

## The OTA

The kit's long sg13_lv_nmos is a low-threshold device at these currents. At zero Vgs a 10 um long NMOS conducts about 0.9 nA per square at tt 27 C and 13 nA at ff 70 C, so an NMOS diode at tens of picoamps sits at Vgs = Vds of a few millivolts, in triode, and a saturated copy of it carries several times its current. The symmetrical cascode OTA of the reference paper needs exactly such a diode in its lower mirror. We keep its idea, both input branches folded into one output through cascodes, but fold with a PMOS-input pair into NMOS sinks and close the loop with a PMOS mirror, whose diode does stay saturated (doc/failures, NMOS diodes at tens of picoamps).

The folding sinks are where the kit's NMOS leakage bites hardest. At ff 70 C a stack of 10 um NMOS segments conducts 40 to 80 pA at zero Vgs whatever its W/L, because narrow devices lose threshold to the narrow-width effect about as fast as length gains it, so a sink designed for 66 pA cannot be turned down far enough and its gate line clamps at vss. Segments of minimum length behave differently: their halo implants raise the threshold, and a stack of 32 segments of 1u/0.13u leaks only about 7 pA at ff 70 C and zero Vgs against the 130 pA it carries. Such short segments match poorly, so they do not set the split between the two sides. Both long sinks stand on one shared foot MSL, which sets their sum, and the long sinks divide that sum between a1 and a2. The foot's mismatch moves both sinks together and only shifts the fold current, while the sinks' own 28 um2 set the offset. The foot also raises the sinks' common source sl to 0.12 to 0.17 V, so nbias can sit below sl at ff 70 C and the long sinks then run at negative Vgs (doc/failures, sinks at their leakage floor).

| Device | Size | Current at code 12, typical | Why |
|---|---|---|---|
| tail MT | 5 x 2.2u/10u PMOS | 90 pA | sets gm; W/L 0.044 keeps its bias diode saturated at ff 70 C; 110 um2 for gm matching |
| pair M1, M2 | 2 x 5u/10u PMOS, well on the tail | 44 pA each | 100 um2 for offset and flicker; the narrow width halves the drain junction and gate overlap at a1 and a2 |
| sinks MS1, MS2 | 7 x 0.4u/10u NMOS on sl | 59 pA each, 0.66 of the tail | matching for the offset; their sum comes from the foot |
| foot MSL | 32 x 1u/0.13u NMOS | 119 pA | halo segments, 7 pA of leakage at ff 70 C and zero Vgs; its mismatch is common to both sides |
| cascodes MC, MP | 0.5u/5u | 14 pA | output resistance, gain 74 dB at typical |
| mirror MM1, MM2 | 6 x 0.3u/10u PMOS | 14 pA | W/L 0.005 keeps the diode saturated; 18 um2 keeps the mirror pole high and its gate current near 1 pA at ff 70 C |

The sinks run at 0.66 of the tail at typical and slow_cold and at 0.68 to 0.71 at ff 70 C, which leaves 0.15 to 0.17 of the tail in each cascode and mirror branch. That is below the 0.75 of the first cut on purpose. At a fixed gm each OTA's output noise power is the shot noise of the pair, the sinks and the mirror, which adds up to twice the sink current, so the lower ratio saves about 9% of noise power. The cost is linear range, which falls from 31 to 22 mV at typical (19 mV at slow_cold), still about twice the 10 mV peak that a 20 mVpp input puts across the first OTA.

Branch currents and figures at code 12 (ota bench on the buffer's operating point, `signoff sim signoff/hubal.toml ota --corner C`, schematic):

| Corner | Tail | Sinks / tail | Mirror / tail | nbias | sl | gm | Gain | Offset, buffer | Offset, output held |
|---|---|---|---|---|---|---|---|---|---|
| typical | 90.3 pA | 0.655 | 0.163 | 0.239 V | 0.138 V | 1.37 nS | 74.3 dB | -0.01 mV | -0.27 mV |
| slow_cold | 86.3 pA | 0.659 | 0.163 | 0.349 V | 0.169 V | 1.45 nS | 85.0 dB | 0.11 mV | -0.06 mV |
| fast_hot | 107.8 pA | 0.706 | 0.186 | 0.126 V | 0.116 V | 1.31 nS | 54.0 dB | -0.48 mV | 1.09 mV |
| ss 1.32 V 0 C | 87.0 pA | 0.660 | 0.164 | 0.349 V | 0.169 V | 1.49 nS | 85.4 dB | 0.12 mV | -0.05 mV |
| ff 1.08 V 70 C | 101.6 pA | 0.683 | 0.168 | 0.122 V | 0.115 V | 1.19 nS | 54.2 dB | -1.61 mV | 0.32 mV |

The pair is two 5u/10u segments rather than one 10u/10u device. At ff 70 C each pair device's drain junction, in the well on the tail, leaks about 10 pA into a1 or a2 with a conductance near 30 pS, and its gate overlap passes a few pA from the input into the drain. In a unity-gain buffer the second one is an offset, and the first takes a share of the signal from the cascodes, whose gm is only 0.5 nS at 18 pA. Halving the width halves both. gm at fast_hot came back from 1.22 to 1.31 nS, the buffer's offset from -3.05 to -0.48 mV, and the highpass loop's margin at fast_hot from 59.9 to 61.0 deg. The gain at ff 70 C stays near 54 dB, set by the junctions at the output node.

In four mismatch samples at typical (`signoff sim signoff/hubal.toml ota --corner typical --samples 4`) the sink ratio spans 0.59 to 0.70 and the mirror 9 to 19 pA, because each foot, the OTA's and the replica's, matches to about 5%. gm spreads by 1.0% (sigma) and the buffer's offset by 2 mV. A foot of twice the width and twice the segments would halve that spread at the same leakage, for 32 more devices in each OTA.

The bench checks its own operating point and stops without figures when the reference diode does not carry iref within 10%, the sinks fall outside 0.55 to 0.9 of the tail, or the mirror outside 0.05 to 0.4 of it. The band is wide enough for the foot's mismatch and still catches a fallback state.

Thin-oxide gate current matters at these levels. A 100 um2 PMOS gate draws 0.4 to 2 pA at the biases used here, an on NMOS switch far more. Bias diodes therefore run at several times the current of the devices they feed, and the ramp node of the replica sees only small gates (doc/failures, gate current on the bias lines).

## Bias and DAC

iref (10 nA) runs into the reference diode MR, and MRO copies 0.3 of it into MPR, eleven DAC units in parallel, which sets the PMOS gate line pref so that every unit carries 0.27 nA. The DAC gives Itune = (40 + code) x 0.27 nA into the NMOS diode MT. MTO copies Itune/8 into the pbias diode MPB, which has the W/L of 20 tails, so that each tail gets Itune/160. nbias cannot come from a diode, so a replica sink whose drain is held by an NMOS follower sets it, with a 0.3 pF dominant pole. ncas and pcas come from diode stacks that copy the OTA devices they bias.

Every OTA takes its tail from this one chain, so a mismatch error anywhere in it moves all tails, and both band edges, together. No calibration corrects it in the mismatch row, so the chain is sized for a common sigma of the tail current under 1.5%. In weak inversion 1 mV of threshold is 3% of current, which makes that a matter of gate area: each NMOS diode and copy has 200 to 400 um2 and the PMOS diodes 110 and 352 um2, every copy its own instance.

Ratios are set by numbers of identical segments, in series and in parallel, and never by width. The kit's current per square at a given Vgs moves with width. At tt 27 C an NMOS segment of 2.5 um width conducts 8% more per um of width than one of 0.5 um, and a PMOS segment of 2.2 um 10% less than one of 1 um (DC hand run of single 10 um segments), so a wide diode against a narrow copy would be off by that much. MR keeps the 0.5 um segment and W/L of 1/60, so that MPD in the nbias loop keeps its ratio to it.

| Device | Size | Current, code 12, typical | Why |
|---|---|---|---|
| MR | 4 parallel stacks of 12 x 0.5u/10u NMOS, 240 um2 | 9.9 nA | reference diode, W/L 1/60 for MPD |
| MRO | 2 parallel stacks of 20 x 0.5u/10u NMOS, 200 um2 | 3.0 nA | 0.3 of iref for 11 units; about the area of MR, which gives the least sigma for the total. Larger MR and MRO lose more of iref to gate current at ff 70 C and upset the whole IP's operating point at ss, wcs, 70 C |
| MPR | 11 x 1u/10u PMOS | 3.0 nA | the DAC unit, so pref copies exactly; 11 units rather than 5 halve its error against the 52 units on at code 12 |
| MB, MU0 to MU4 | 71 x 1u/10u PMOS | 0.27 nA a unit | 10 um2 units, unchanged |
| MT | 2 parallel stacks of 10 x 1u/10u NMOS, 200 um2 | 14.1 nA | Itune diode, W/L 0.02 keeps it saturated at ff 70 C |
| MTO | 40 x 1u/10u NMOS in series, 400 um2 | 1.78 nA | Itune/8 |
| MPB | 8 parallel stacks of 2 x 2.2u/10u PMOS, 352 um2 | 1.78 nA | the tail's own segment, W/L of 20 tails |
| CPREF, CIREF | 2 pF, 1 pF cap_cmim | | hold pref and iref when the comparator switches |

The mismatch of the chain alone was measured in hand runs with mismatch only in hubal_bias and hubal_dac, 60 seeded samples each, reading the tail through a copy without mismatch. The bias bench does the same for the whole chain when run on mismatch samples (`--samples N`), since its tail copy draws no mismatch.

| Mismatch in | Sigma of the tail, first cut | Sigma of the tail, now |
|---|---|---|
| MT, MTO | 2.56% | 0.70% |
| MR, MRO | 1.99% | 0.81% |
| MPR and the DAC units | 1.04% | 0.64% |
| MPB | 0.72% | 0.41% |
| whole chain | 3.33% | 1.33% (120 samples) |

With this chain the mismatch bench (`signoff sim signoff/hubal.toml mismatch --samples 20 -j 2`, typical, schematic) gives the lower edge from -2.92 to +3.60% (sigma 2.03%) and the upper from -2.55 to +4.08% (sigma 1.93%), against -5.7 to +10.7% and -7.5 to +8.6% with the first cut. The part common to both edges (sigma of their mean error) fell from 3.66 to 1.51%, and the differential part (sigma of half their difference) is 1.27%, against 1.03%. The two edges now correlate at 0.17 instead of 0.86. Note that 20 samples give each sigma only to about 16%, and that any change in the netlist redraws every sample, so single samples can't be compared between the two runs.

The larger gates cost gate current when hot, where the kit's NMOS gate current is about ten times that at 27 C. At ff 1.32 V 70 C, MR receives 9.74 of the 10 nA and MT 15.58 of 15.82 nA (hand runs of the chain), and the tail at code 12 is 94.4 pA against 104.2 pA in the first cut (bias bench, fast_hot). At ff 1.08 V 70 C it is 89.0 pA against 96.2 pA, now 2.1% below the 90.9 pA at ss 1.08 V 70 C (`--corner slow_cold --at temp=70`). The search makes up the difference with more code, so ff with wcs capacitors at 70 C needs about one code more than the ss, wcs, 70 C crossing, where the search lands on code 29 of 31 (`signoff sim signoff/hubal.toml calibration --corner slow_cold --at temp=70`, 8.05 and 11.97 Hz). At typical the tail is 0.5% lower than before and at slow_cold 3.3% higher. At the nominal code the lower tail at fast_hot also raises the noise bench's figure there (143.5 uVrms against 134.5 uVrms, measured with the first sizing of the new chain, whose fast_hot tail is within 0.4% of this one).

The larger MRO current adds 1.7 nA to the supply. The bias bench's supply reads 5.86 nA at typical against 4.20 nA before, which puts the IP near 65.2 nA.

| Figure (bias bench, code 12) | typical | slow_cold | fast_hot | ss 1.32 V 0 C | ff 1.08 V 70 C |
|---|---|---|---|---|---|
| divide ratio (160 tail / Itune) at codes 0, 12, 31 | 0.963, 0.966, 0.971 | 0.985, 0.987, 0.988 | 1.002, 0.982, 0.965 | 0.988, 0.990, 0.990 | 0.968, 0.955, 0.945 |
| tail current | 86.6 pA | 88.0 pA | 94.4 pA | 88.6 pA | 89.0 pA |
| sink ratio | 0.738 | 0.726 | 1.187 | 0.727 | 1.223 |
| unit current (code 0 / 40) | 275.9 pA | 274.3 pA | 296.2 pA | 275.4 pA | 286.8 pA |
| tail_left_pct | 0.31% | 0.01% | 0.02% | 0.21% | 0.02% |
| bias block supply | 5.86 nA | 5.94 nA | 5.35 nA | 5.96 nA | 5.17 nA |

| Figure (dac bench, 70 C) | typical | slow_cold | fast_hot | ss 1.32 V | ff 1.08 V |
|---|---|---|---|---|---|
| current at codes 0, 12, 31 | 11.17, 14.52, 19.82 nA | 11.06, 14.37, 19.62 nA | 11.85, 15.37, 20.94 nA | 11.13, 14.46, 19.73 nA | 11.48, 14.89, 20.31 nA |
| LSB | 0.279 nA | 0.276 nA | 0.293 nA | 0.278 nA | 0.285 nA |
| off-switch leakage | 3.0 pA, 0.011 LSB | 1.4 pA, 0.005 LSB | 10.3 pA, 0.035 LSB | 2.4 pA, 0.009 LSB | 6.0 pA, 0.021 LSB |

The bias bench is run with `signoff sim signoff/hubal.toml bias --corner CORNER`, the crossings with `--corner slow_cold --at vdd=1.32` and `--corner fast_hot --at vdd=1.08`, and the dac bench the same way. The dac bench always runs at 70 C, where the off-switch leakage is largest. tail_left_pct is the share of a step from code 12 to 13 that is left 1 ms after it, and 1.8% would mean a time constant of 0.25 ms.

nbias cannot come from a diode, so a loop sets it. Two copies of the sink, fed by MRF1 and MRF2 at 0.66 of a tail each, stand on their own foot MRL exactly as in the OTA. Their drain is the replica node, which holds CC (0.6 pF) and drives the follower MF. MF's source is nbias, pulled down by MPD at 2 nA. If the replica sinks take less than MRF gives, the replica node rises and MF lifts nbias. The follower pole (2 nA against the gates of fourteen sinks and feet and the line's wire) sits near 2.4 kHz at ff 70 C, and CC puts the loop's unity gain near 0.8 kHz. The stability bench opens this loop at MF's gate with fourteen OTAs on nbias (the four replica OTAs reach nbias through a switch only while calibrating, and are counted always) and prints its margin as pm_nbias_deg.

| Corner | Phase margin | Unity gain | Follower Vgs |
|---|---|---|---|
| typical | 74.6 deg | 717 Hz | 0.245 V |
| slow_cold | 74.6 deg | 769 Hz | 0.328 V |
| fast_hot | 71.7 deg | 812 Hz | 0.145 V |

After a code step from 12 to 13 the tail settles within 0.1% in 1 ms. The sink current overshoots by about 10% of its 1 pA step at slow_cold (7% at typical, 3% at fast_hot) and has settled by 1.5 ms (bias bench). The sinks set only the fold current and the offset, which the replica's swap cancels, so this does not move the calibration. The bias block draws 5.7 nA at typical and 5.6 nA at slow_cold, 1.4 nA more than the first cut at slow_cold, mostly the larger MPD.

## Filter

The highpass is the four-OTA loop of the plan, with G3 inverting. The lowpass is the damped two-integrator loop with every stage doubled. CA and CB are 36.5 and 18.25 pF, C3 and C4 are 24.3 and 48.6 pF, and C4 sees the 2 pF load as well. There is no CH: the gates at H already put the G2 loop pole near 250 Hz.

## Calibration

The replica's four OTAs integrate a 15 mV step from the ladder onto CR (3.75 pF). A trial resets CR, ramps for 16 clocks, swaps the replica inputs and disconnects CR for 4 clocks while the OTAs settle, reconnects CR flipped and ramps for 16 more. The flip cancels the replica's offset and any constant leakage on the ramp node to first order. The comparator then says whether the ramp passed Vth = 150 mV, and a pass clears the trial bit. Five trials after 16 clocks of warm-up take 221 clocks, 54 ms. The ladder's 80 rhigh units are 2u/40u each. At 0.5u/10u the step's mismatch was 3.1% (0.47 mV sigma at typical), which the model sweeps found to be the largest error of the search, about 1.5 LSB; at 2u/40u the sweep gives 0.101 mV sigma (0.7%) and 0.32 LSB of the search. With the larger units the search ended at the same code at all five points of the table below.

The search at each corner, with the drawn OTA and DAC extracted and CR at 3.75 pF (full CI runs of commits c51b564 and e9c90b5, which gave the same figures, calibration bench, with the rows at the crossings of temperature and capacitor corner):

| Corner | Time | Code | Best code | Low edge | High edge | Tail, search against use |
|---|---|---|---|---|---|---|
| typical, 27 C | 54.52 ms | 11 | 11 | 8.17 Hz | 11.92 Hz | -0.09% |
| slow_cold, 0 C | 54.52 ms | 11 | 10 | 8.23 Hz | 11.96 Hz | -0.02% |
| fast_hot, 70 C | 54.52 ms | 16 | 16 | 7.95 Hz | 11.87 Hz | -0.39% |
| ss, wcs, 70 C | 54.52 ms | 26 | 26 | 8.10 Hz | 11.75 Hz | -0.01% |
| ff, bcs, 0 C | 54.52 ms | 6 | 5 | 8.22 Hz | 12.15 Hz | -0.38% |

CR was first rescaled from 3.98 pF once the fold and the bias chain had changed (doc/failures, search error with the drawn fold). At slow_cold the search then kept the MSB and cleared every later bit, because nbias came up only 7 ms after the supply ramp and the replica had not recovered by the first trial (doc/failures, first trial of the search at slow_cold). The nbias loop's CC now goes to vdd, and the comparator has its own bias line (Comparator, below). With CR at 3.63 pF the search then landed 2, 1, 1, 0 and 2 LSB below the best code in the order of the table, so CR was raised by 2%. At 3.70 pF it landed 1, 0, 0, 1 and 0 LSB below, and 2 below at ff, 1.08 V and 70 C, because the search truncates; CR is now 3.75 pF, which put every point within one LSB (doc/failures, search two codes low at ff, 1.08 V and 70 C).

### Centring the search

With v the ramp node against t0, C = CR + Cp the node's capacitance and I the replica OTAs' current at the step, each half of a trial adds I T / C (T = 16 clock periods, 3.906 ms), and the flip shares CR's charge with Cp. The ramp at the decision is

    ramp = 2 N λ g dV T (1 - ε) / Ceff,    2 / Ceff = CR / C^2 + 1 / C

with N replica OTAs, g each one's gm at the trial code, λ = I(dV) / (g dV) from the ota bench (its compression and the offset the swap leaves), and ε = N go T / C the charge that the OTAs' output conductance go takes back over the two halves. The comparator trips at Vth + Vtrip, with Vtrip its offset and delay at the ramp's slope, and since Vth = k dV is a ratio of units of one string the step cancels:

    g_trip = (k / 2) Ceff (1 + Vtrip / Vth) / (N λ T (1 - ε))

The search truncates, keeping the largest code whose ramp stays under the threshold, and the best code is c* rounded, where c* is the code at which the two edges' relative errors are equal and opposite. A centred search therefore trips at g_trip = g(c* + 1/2), which puts the half LSB into the design. Both g and the edges follow the same OTA on the same bias lines, so c* and g(c) can be taken from the filter's edges at neighbouring codes and the ota bench scaled to the IP's tail. For the built replica (N = 4, k = 10, CR 3.75 pF) the CR is still the one fitted to corner runs. The same equation with the figures of a replica of eight OTAs at a 7.5 mV step (k = 20) gave CR = 3.675 pF, and that design, which was not kept, is in doc/failures (replica of eight OTAs at a 7.5 mV step), with the figures that went in.

The calibration bench prints the ramp's centring, so it can be read at every corner. From the five trials' margins (r against tth just before the decision edge) it fits a line against 40 + code and prints code_trip, the code at which the ramp meets the ladder's threshold tth, beside code_centre (c*) and their difference trip_offset_lsb, which a centred replica puts at +0.5. The comparator's offset and delay are not in code_trip (they are in the searched code), so the two figures separate the replica's part of the search error from the comparator's. It also prints nbias while the search holds its final code against nbias after done. In the full CI run of commit 5d1e27f (extracted OTA and DAC):

| Point | Code | Best code | code_trip | code_centre | Trip offset | Tail, search against use | nbias, search less use |
|---|---|---|---|---|---|---|---|
| typical, 27 C | 11 | 11 | 11.02 | 10.68 | +0.34 LSB | -0.14% | -0.05 mV |
| slow_cold, 0 C | 11 | 10 | 10.94 | 10.35 | +0.58 LSB | -0.02% | -0.03 mV |
| fast_hot, 70 C | 16 | 16 | 16.37 | 16.44 | -0.06 LSB | -0.40% | -0.10 mV |
| ss, wcs, 70 C | 26 | 26 | 25.87 | 26.29 | -0.42 LSB | -0.01% | +0.00 mV |
| ff, bcs, 0 C | 6 | 5 | 6.04 | 5.13 | +0.92 LSB | -0.37% | -0.13 mV |

The nominal channel's trip offset spreads over 1.3 LSB between the points. With the comparator's 0.1 to 0.8 mV of delay at the ramp's slope on top, which adds up to about 0.3 LSB, it lies inside the window of -0.5 to +1.5 LSB in which a truncating search ends within one LSB of its best code, but only 0.08 LSB from its lower end at ss, wcs, 70 C. Before the replica's sink pull-down was mended (below), nbias sat 1.14 mV lower during the search at fast_hot and the trip offset there was +0.35 LSB (full CI run of commit 61224d1): the replica's OTAs run their step near their fold's clip 2S - T, so their ramp follows the sink current S, and 1 mV of nbias moved it by 0.4 LSB. The searched codes did not change. The filter's tail still moves by -0.4% between the search and use at fast_hot and ff 0 C with nbias held, so that part comes from another line (pref or pbias), which no bench separates yet.

The ramp's equation, solved with the block benches' figures for the CR that puts the nominal channel's crossing half an LSB above its centre, gives 3.79 to 3.82 pF as drawn at the three corners (model/sweep.py, Model sweeps, Where the nominal channel lands), 1.0 to 1.6% above the drawn 3.758 pF. The model's ramp sits 0.4 to 0.8 LSB above the transistor replica bench's at code 12 (Model sweeps), which is that difference, so the equation does not yet set CR: CR stays at the value fitted to corner runs, listed in signoff/pending (search:centring). Most of the difference is in the second half. In the replica bench's waveform at typical (a hand run of its deck at commit 7464b5d, v(r) - v(t0) written out), the first half runs at 19.5 to 19.8 V/s from its start, but the second half starts at 18.3 V/s and climbs to 20.4 V/s over about 2 ms, which loses about 1.8 mV (0.6 LSB) against its later slope; the model has no such term. What settles that slowly is the replica OTAs' mirror gate b1 (the same run with the bias lines and xo1's inner nodes written out). The bias lines hold within 0.2 mV through the trial. b1 sits at 967 mV through the first half; after the swap it must rise to about 1018 mV, since with the step the other way the fold's mirror carries little current, and a PMOS mirror gate that rises is charged only by that small current: b1 reaches 1007 mV by the start of the second half, four clocks after the swap, and climbs the last 10 mV over the next 2 ms while the output current climbs with it. This is the step near the fold's clip (replica_step_clip) showing in time as well as in amplitude, and a smaller step, a longer gap after the swap (four clocks a trial would take the search to about 59.4 ms of its 60) or current kept in the mirror would each shorten it.

The logic's outputs reach the switches and the DAC through kit buffers, and the comparator reaches the logic through another. When pd is high, the comparator's output is clamped to vss and its stages are cut by a PMOS in each source. The replica's tails stay on pbias in both modes, so the shared line carries the same gates during the search and after done, and only its sink line is switched (nbr pulled to vss). The pull-down is four 0.15u/2u segments in series, three in MND and a foot MNE, as short as an on NMOS can be without tunnelling nA from its gate into nbr. While calibrating, a long PMOS MNP lifts the node between them to vdd, so nbr is the low end of MND's off stack and its Vgs is -V(nbr), as MNM does for the pass switch's inner node. With MND's source at vss it leaked 0.54 nA from nbias at ff 70 C, a quarter of the nbias loop's 2 nA pull-down; now the switches bench prints -61.2 pA at fast_hot, -3.3 pA at typical and -0.3 pA at slow_cold (one replica's switches, full CI run of commit 5d1e27f, schematic), and at most 61 pA at the crossings (doc/crossings.md), under the 200 pA of the row replica_nbias_load. A halo stack and MND's source on pdn also cut the leakage, but each lost the planted damping fault's operating point at ss, which follows every change of the pull-down's path in the done state (doc/failures, replica sink pull-down leaked from nbias). The calibration bench prints nbias while the search holds its final code against nbias after done. An earlier pass switch on pbias moved the filter's tails by 3% at ff 70 C between the two modes (doc/failures, replica load on pbias changes with pd).

### Comparator

| Device | Size | Current | Why |
|---|---|---|---|
| bias MCO, MPC | one MRO stack on iref into 5 DAC units as a diode | 1.5 nA | own gate line, on in both modes |
| tail MT | 20 units, 1u/10u each | 6 nA | each copy its own instance |
| pair M1, M2 | 4u/4u PMOS, well on the tail | 3 nA each | small gate on the ramp node |
| mirror ML1, ML2 | 2 x 0.15u/10u NMOS a side | 3.3 nA | no series stack |
| keep-alive MK1, MK2 | one unit a side | 0.3 nA | neither mirror side turns fully off |
| second stage MB, MN | 8 units, 0.15u/10u NMOS | 2.4 nA | above MN's leakage at ff 70 C, which is about 1.1 nA with x2 at its floor |

The comparator has no series stack. The inner nodes of a stack float once it turns off, and at a decision ngspice could not follow them (doc/failures, comparator decisions stalled the transient). The mirror's small area costs offset, which the comparator bench prints with the delay at the replica's ramp slope (150 mV in 16 clock periods). With four units in MB the second stage sat at MN's leakage floor at ff 70 C and the search ended at code 0 (doc/failures, comparator second stage at its leakage floor).

The bench prints the trip error as well (trip_mv), which is how far the ramp has passed the threshold when the step instance's decision leaves its kit buffer, at the replica's slope. It holds that instance's offset and delay. It also prints the capacitance on inn at 1 kHz with the inn side of the pair on, off and at the reset level (cin_low_ff, cin_high_ff, cin_far_ff). The figures are from the schematic, with `signoff sim signoff/hubal.toml comparator --corner typical,slow_cold,fast_hot`.

| Corner | Offset | Delay | Trip error | Supply on | Supply after done | Input current on inn | Capacitance on inn |
|---|---|---|---|---|---|---|---|
| typical | -0.013 mV | 20.1 us | 0.77 mV | 9.2 nA | 1.51 nA | -1.35 to 0.79 pA | 32 to 56 fF |
| slow_cold | 0.032 mV | 20.0 us | 0.77 mV | 8.0 nA | 1.51 nA | -0.54 to 0.13 pA | 32 to 59 fF |
| fast_hot | 1.18 mV | 3.7 us | 0.14 mV | 195 nA | 1.66 nA | -2.94 to 5.52 pA | 33 to 49 fF |

Over 8 mismatch samples at typical (`--samples 8 --seed 11`) the offset spreads by 2.25 mV sigma and the trip error by 2.99 mV, about one LSB of the search. Most of it is the mirror's 3 um² a side. A mirror of two 0.3u/60u units a side, with MN as one more unit, halved the spread (trip error sigma 1.45 to 1.50 mV at the three corners), but it tripled the delay and stalled the whole-IP search at ff 0 C (doc/failures, large comparator mirror stalled the search at ff 0 C). MN must have exactly the mirror's unit in any larger mirror, because at ff 70 C a narrow or short NMOS conducts up to twice as much per square as a wide and long one, and the first larger mirror tried switched long before its ramp crossed for that reason (doc/failures, longer comparator mirror). Besides the threshold terms, the kit draws each device's width with 4 nm sigma whatever its length, which is 2.7% of current between the sides of the present mirror.

At fast_hot y does not reach the rail, so the output NOR draws most of the 195 nA while the comparator is on. With pd high the comparator draws the 1.5 nA of its own diode.

The comparator's gates once sat on pref, the DAC's gate line. With pd high their sources floated, their gate current changed and Itune moved by 3% at ff 70 C between the search and use (doc/failures, comparator load on pref changes with pd). Its bias now comes from its own diode, fed by one more stack on the reference diode, which is on in both modes. In a hand deck of the bias block, DAC and comparator at code 12, Itune moves by 0.02% at typical, 0.007% at fast_hot and 0.004% at slow_cold between the two modes, against 0.68%, 3.0% and 0.10% before.

## Drawn core

hubal_dac is drawn by layout/hubal_dac.tcl, which places the kit's Magic generators (sg13_lv_pmos) and draws every wire by coordinates; `make layout` runs it into build/layout/hubal_dac.gds. The block is 89.8 x 49.3 um (4431 um²), with the unit array on top, a band of buses under it and the ten steering switches along the bottom.

The 71 live units (1u/10u, each its own instance, 11.3 x 1.68 um) sit in a 5 x 15 inner array at a pitch of 12 x 2 um, with their gates along x. Bit 0 takes the centre unit, and every other bit and the base units come in pairs placed point-symmetric about it, so each group's centroid is the array's centre. The pairs were chosen so that each group's mean x² and y² stay close to the whole array's (within 6.2% for bits 2 to 4 and the base), which also cancels most of a quadratic gradient. Bit 1's two units can only sample one distance. The map, top row first (B base, 0 to 4 the bit, D dummy):

```
D4B4D
BB2BB
34BB3
BB31B
BBBB4
4B3BB
BB4B4
24042
4B4BB
BB3B4
4BBBB
B13BB
3BB43
BB2BB
D4B4D
```

The four inner corners are dummies, and a ring of 44 more surrounds the inner array, so the array holds 7 x 17 units in all (83.3 x 33.7 um). Every dummy has its gate, drain and source on vdd, and LVS drops them.

Each of the five inner columns carries up to eight vertical Metal3 tracks (steer0 to steer4, iout, pref, vdd), each only as long as its last unit. A unit reaches the track of its drain net and the vdd track with Metal2 stubs drawn across its channel, and its gate with a Via2 on the generator's Metal2 gate strip. The tracks drop onto eight Metal2 buses under the array. pref, iout and vdd run out to the left edge, so pref enters in one straight trunk and rises into each column.

The switch pair of bit k (MDk on the left, MSk on the right) sits under the gap right of column k, with the two devices' facing terminals joined as the steering node. Its steering node and the iout side rise on Metal3 through that gap to their buses, and the dump side drops to the substrate ring. The generator's gate contact on the 0.15u/0.5u switch breaks M1.b, so the script draws its own below the device (doc/failures, DAC switch gate contact), and the gates run down on Metal2 to their pins.

An n-well tie ring (ntap) encloses the array, the buses and the switches in one n-well, and an ntap strip under the array keeps every PMOS within 17.4 um of a well tie. A substrate tie ring (ptap) outside the well is the vss port. The cell has no N+ outside the well, so LU.b holds trivially.

| Port | Edge | Layer |
|---|---|---|
| pref, iout, vdd | left, on their buses | Metal2 |
| vss | left side of the substrate ring | Metal1 |
| d0 to d4, d0n to d4n | bottom, at x = 11.23 + 12k (dk) and 13.53 + 12k (dkn) | Metal2 |

`make layout && signoff run signoff/hubal_core.toml` checks the drawn DAC: DRC passes with no violation, LVS matches 81 devices and 14 ports, and the extraction finds 404.7 fF of wiring capacitance. `python3 layout/rules.py build/layout/hubal_dac.gds` finds no LU.b or wide-metal violation. The configuration's leakage row runs the dac bench on the extracted DAC with hubal_bias still schematic, so it stays open until the bias block is drawn:

| dac bench at 70 C | typical | slow_cold | fast_hot |
|---|---|---|---|
| off-switch leakage, extracted DAC | 2.4 pA, 0.009 LSB | 1.2 pA, 0.005 LSB | 7.2 pA, 0.025 LSB |
| off-switch leakage, schematic | 3.0 pA, 0.011 LSB | 1.4 pA, 0.005 LSB | 10.3 pA, 0.035 LSB |
| unit current, extracted / schematic | 0.278 / 0.279 nA | 0.2765 / 0.2765 nA | 0.290 / 0.296 nA |

The extracted values come from that run, the schematic ones from `signoff sim signoff/hubal_core.toml dac --corner CORNER --schematic --at temp=70`. The extracted netlist gives every device its drawn junction areas with pre_layout=0, and both parts of the leakage (gate current at code 0, dump current at code 31) come out lower than in the schematic.

![hubal_dac layout](plots/hubal_dac_layout.png)

The picture is made from the GDS by `python3 doc/plots/layout_png.py build/layout/hubal_dac.gds doc/plots/hubal_dac_layout.png`.

### hubal_ota

hubal_ota is drawn by layout/hubal_ota.tcl in the same way. Every segment of a stack is its own generator device with its channel along x, and the segments are stacked in columns at a row pitch of w + 1 um. Each column carries one vertical Metal3 track per net, and each segment reaches the tracks of its two terminal nets with Metal2 stubs and the track of its gate with a Via2 on the generator's Metal2 gate strip. The stubs take the lower-x net on the left terminal, so a segment's two stubs never meet. The inner nodes of a stack alternate between two tracks, and nets that leave a column drop to fourteen Metal2 buses under the columns. The block is 55.2 x 55.6 um (3069 um²).

From left to right the cell holds three columns:

- the input pair in its own n-well, one segment row in ABBA order with a dummy at each end,
- the vdd well with the mirror cascodes MP1 and MP2 at the bottom, the mirror above them and the tail stack MT on top, beside the pair,
- after a substrate tie strip, the folded cascodes MC1 and MC2, the sinks and the foot on top.

The segments of each matched group are placed in one column, bottom up (A the first device, B the second, D a dummy). Positions are counted in rows from the first segment above the bottom dummy:

| Group | Order | Mean position, A / B | Mean square, A / B |
|---|---|---|---|
| pair M1, M2 (5u/10u) | D ABBA D | 2.5 / 2.5 | 8.5 / 6.5 |
| mirror MM1, MM2 (0.3u/10u) | D ABBABAABABBA D | 6.5 / 6.5 | 54.5 / 53.8 |
| sinks MS1, MS2 (0.4u/10u) | D ABABBAB D ABAABAB D | 8 / 8 | 84 / 84 |

The mirror order is symmetric about the middle of its column. Seven segments a side cannot be placed symmetrically, so the sinks have a dummy at their centre and an order in which both sides have the same mean and mean square of position, which cancels a linear and a quadratic gradient along the column. Every dummy has its gate, drain and source on the rail of its group (ts for the pair, vdd for the mirror, vss for the sinks), and LVS drops them.

The foot MSL is one generator device of 32 fingers (nf 32 with conn_gates 1). The generator lets neighbouring fingers share one contacted diffusion and joins no source to a drain, so Magic extracts 32 devices of 1u/0.13u in series, which LVS matches to the schematic's 32 segments. Its two ends reach tracks 9 um either side of the column, outside the chain, because a stub across the chain would short its inner diffusions.

The pair's n-well is tied to ts by its own ntap ring, and the vdd well has another, each fed by a Via1 where its track crosses the ring's bottom side. The two wells are 2.5 um apart (NW.b1 asks for 1.8 um between wells on different nets). A ptap ring around the whole cell is the vss port, and a ptap strip between the vdd well and the NMOS column keeps every N+ area within 10 um of a substrate tie (LU.b allows 20 um).

| Port | Edge | Layer |
|---|---|---|
| vss, vdd, inp, inn, pbias, nbias, ncas, pcas, out | left, on their buses at y = 2.5 + 0.8k in that order | Metal2 |
| vss | also the substrate ring | Metal1 |

`make layout && signoff run signoff/hubal_core.toml` checks the drawn OTA: DRC passes with no violation, LVS matches 71 devices and 9 ports, and the extraction finds 344.7 fF of wiring capacitance. `python3 layout/rules.py build/layout/hubal_ota.gds` finds no LU.b or wide-metal violation.

The configuration's OTA row runs the ota_core bench, because the ota bench takes its bias from hubal_bias, which has no layout yet, and signoff does not judge a drawn cell on a bench that holds an undrawn one. ota_core biases one OTA from fixtures of kit devices copied from hubal_bias at code 12: 1.76 nA into a copy of MPB for pbias, copies of the ncas and pcas stacks, and a copy of the nbias replica loop (MRF, MRS, MRL, MF, MPD and CC, with MPD's gate on a copy of the reference diode). With the inputs and the output held at vcm it prints gm_ns from an .ac at 0.1 Hz. The tail is taken as 1/20 of the pbias current, and the OTA's supply current less its output current is what its sinks carry, so the bench stops when the sink ratio leaves 0.55 to 0.9 or the mirror ratio 0.05 to 0.4, as the ota bench does. The row asks for gm between 1.0 and 1.8 nS at every corner:

| ota_core bench | typical | slow_cold | fast_hot |
|---|---|---|---|
| gm, extracted | 1.362 nS | 1.489 nS | 1.102 nS |
| gm, schematic | 1.349 nS | 1.486 nS | 1.079 nS |
| sinks / tail, extracted | 0.672 | 0.669 | 0.733 |
| sinks / tail, schematic | 0.675 | 0.670 | 0.729 |

The extracted values come from that run, the schematic ones from `signoff sim signoff/hubal_core.toml ota_core --schematic`. gm at fast_hot is lower than in the ota bench (1.31 nS) because the fixture holds pbias at its nominal current at every corner, which gives an 88 pA tail, while the full bias chain gives 108 pA at ff 70 C.

![hubal_ota layout](plots/hubal_ota_layout.png)

The picture is made by `python3 doc/plots/layout_png.py build/layout/hubal_ota.gds doc/plots/hubal_ota_layout.png`.

## Model

model/hubal.py writes the filter as its five node equations (H, A, B, P and vout) and solves them at each frequency. Every OTA position holds the OTA that the ota bench measures at the corner, and the capacitors come from spice/hubal_filter.sp with the kit's cap_cmim and cparasitic figures for that corner. The edges are read from v(H)/vd and v(vout)/v(H) with the same code as the transistor benches, and the centre is their geometric mean.

Our first version gave each OTA only gm, output conductance, offset and noise. It came within 0.8% of the transistors at all three corners, but at fast_hot only because three effects cancelled. At ff 70 C the gate current between an OTA's two inputs is 16 pS, which lowers both edges by 4 to 6%. The mirror's pole near 800 Hz delays gm by 200 us, which raises the upper edge by about 2%. The filter's tail current is also 3.4% above the ota bench's, because pref in the IP feeds the powered-down comparator as well as the DAC (a hand run with that comparator on the ota bench's pref closed about 60% of the gap). The ota bench therefore now prints each OTA's terminal admittances at 10 Hz, with its inputs and output at vcm (gm10_ns, gm_delay_us, gout_ps, cout_ff, gin_ps, cin_ff, gcm_ps, ccm_ff), and the model uses all of them. The tail current is the one figure that the model bench takes from the transistor filter, from the pbias diode at the filter's operating point, and gm and its lag are scaled to it.

The model bench (`signoff sim signoff/hubal.toml model --corner C`) runs the ota deck, then an .ac and a .noise of hubal_top at code 12 from its held operating point. Each run takes about 1 CPU minute.

| Corner | Lower edge, model / transistors | Upper edge | Centre | Centre error | At the ota bench's tail | Noise, model / transistors |
|---|---|---|---|---|---|---|
| typical | 8.380 / 8.385 Hz | 12.221 / 12.222 Hz | 10.120 / 10.123 Hz | -0.04% | -0.05% | 75.7 / 78.9 uVrms |
| slow_cold | 8.402 / 8.396 Hz | 12.210 / 12.200 Hz | 10.129 / 10.121 Hz | +0.08% | +0.22% | 68.5 / 71.6 uVrms |
| fast_hot | 7.688 / 7.680 Hz | 11.457 / 11.464 Hz | 9.385 / 9.383 Hz | +0.02% | -3.48% | 92.8 / 96.7 uVrms |

The model's noise is 4% low at every corner. It takes each OTA's input noise as flat at its 10 Hz density, and it leaves out the bias lines and the 100 kohm source resistors.

The planted fault damping_tail_on_vdd puts the tail bias pin of one OTA of the lowpass's damping pair G7 on vdd instead of pbias. That OTA's tail is off, so the transistors' lowpass keeps half its damping and its edge rises from 12.2 to 17.2 Hz, while the ota bench never sees the filter netlist and the model keeps two working G7 OTAs. With the patch applied to a copy, `signoff sim signoff/hubal.toml model --corner slow_cold,typical,fast_hot` gave a centre error of -16.08% at typical, -15.98% at slow_cold and -15.85% at fast_hot (extracted core). The faults check of the full CI run of commit 44858ef gave the same three figures and caught the fault. Earlier choices lost the operating point at slow_cold or moved the centre too little; they are listed in doc/failures, operating point of the damping fault at ss.

`make sweep` draws 1000 channels at each corner from mismatch samples of the block benches and runs each one before and after a model of the search. Its figures and the way each block is drawn are in Model sweeps.

## Known weaknesses

- The whole-IP transients need a maximum step of 10 us: with 20 us the search stopped with "timestep too small" at the first decision or during the warm-up, and with 100 us at the reference node during the supply ramp. The tones of `top` and `thd` therefore run after the search, at its code, from the IP's operating point with 200 us steps.
- The filter's tail moves by -0.4% between the search and use at fast_hot and at ff 0 C, with nbias held within 0.13 mV (calibration bench, full CI run of commit 5d1e27f); the line that moves is not yet found.
- Over mismatch the search lowers the share of channels inside the band at typical and slow_cold: the model sweep, with each channel's replica ramp drawn from the replica bench's mismatch samples, puts 63% of channels inside after the search at typical against 99% at code 12 (doc/sweeps.md), and two of eight transistor samples at typical end outside after their search (doc/montecarlo.md). The replica bench's eight samples at typical (in that sweep) put the replica's ramp at code 12 within -7% to +3% of nominal for seven of them, and 24% low for one whose two halves are 21% and 26% slow, so a replica that is slow in both directions, not the settling after the swap alone, sets the worst channels.
- The search is right for the nominal channel at every corner, but over mismatch its error is set by the comparator's trip error (about 3 mV sigma at typical, schematic) and by the replica OTAs running their 15 mV step at about 60% of their fold's clip, so that the compression follows each OTA's own foot (doc/montecarlo.md, and doc/failures, replica of eight OTAs at a 7.5 mV step, for the attempt at a smaller step).
- The fold's mirror current (sink less half the tail) spreads widely over mismatch: over twelve samples of the ota bench at typical (make sweep's samples on the design of commit 5d1e27f) it runs from 12% to 27% of the tail, and one sample carries 4.6%, under the bench's 5% floor for a true operating point, so its figures are not read (at slow_cold the same sample's operating point failed outright). Such an OTA clips early at the replica's step; a replica OTA of this kind is the likely cause of the Monte Carlo samples whose trip offset is several LSB, which is inferred, not shown device by device.
- The search truncates, so it can end one code below its best code with nothing else wrong, as at ff, 1.08 V and 70 C (code 17 against 18, doc/crossings.md). CR is set so that the search sits within one LSB of its best code at the five points of the table and the four crossing points run, with no margin for a second LSB.
- The full CI run took about 27 minutes on 8 cores (CI run of commit c51b564) and 39 minutes for the same decks on a slower machine (CI run of commit e9c90b5), against the 30 it aims at. The calibration search runs eleven times, in calibration, top and thd, at about 10 to 12 minutes each on the first machine and 15 to 16 on the second, and no faster deck has run through the replica's power-up at ss (doc/failures, faster search transient stopped at the replica power-up).
- Noise at fast_hot (96.7 uVrms) and the highpass loop's margin there (60.3 deg) are within 4% and 0.5% of their limits.
- The comparator's trip error spreads by about 3 mV sigma at typical, one LSB of the search, mostly from its mirror, which has no stack. Its 4u/4u input pair is kept small for the gate current on the ramp node.
