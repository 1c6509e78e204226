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

iref (10 nA) sets the PMOS gate line pref of the DAC units, 0.27 nA each. The DAC gives Itune = (40 + code) x 0.27 nA into an NMOS diode, which feeds the pbias diode at Itune/8 so that each tail gets Itune/160. ncas and pcas come from diode stacks that copy the OTA devices they bias.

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

The replica's four OTAs integrate a 15 mV step from the ladder onto CR (3.98 pF). A trial resets CR, ramps for 16 clocks, swaps the replica inputs and disconnects CR for 4 clocks while the OTAs settle, reconnects CR flipped and ramps for 16 more. The flip cancels the replica's offset and any constant leakage on the ramp node to first order. The comparator then says whether the ramp passed Vth = 150 mV, and a pass clears the trial bit. Five trials after 16 clocks of warm-up take 221 clocks, 54 ms.

The logic's outputs reach the switches and the DAC through kit buffers, and the comparator reaches the logic through another. When pd is high, the comparator's output is clamped to vss, its bias is cut and the replica's tail and sink lines are parked at the rails.

## Known weaknesses

- slow_cold does not simulate as a whole IP. The operating point of hubal_top at ss 1.08 V 0 C fails every stepping method and ngspice's transient fallback leaves the bias chain off (pbias 0.97 V, nbias 1 mV), while the bias bench, which starts from a transient, and the ota bench are fine at that corner. The transients of the whole IP stop there with "timestep too small" at 16 ms.
- The whole IP's operating point at typical (noise and stability benches) now fails every stepping method, as it already did at slow_cold. The first cut came through source stepping at typical by chance (doc/failures, whole-IP operating point at typical).
- The whole-IP transients with the foot stop with "timestep too small": thd at typical near 3.9 ms (at the reference node) and at fast_hot at 15.3 ms, the first trial's decision (doc/failures, transients with the foot).
- The comparator's input pair is small (4u/4u) to keep gate current off the ramp node, so its offset sigma is near 1 mV, not 0.5 mV.
- The logic's leakage in the supply figure is that of its netlist held after a reset, not in its done state.
