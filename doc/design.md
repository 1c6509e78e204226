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

iref (10 nA) sets the PMOS gate line pref of the DAC units, 0.27 nA each. The DAC gives Itune = (40 + code) x 0.27 nA into an NMOS diode, which feeds the pbias diode at Itune/8 so that each tail gets Itune/160. nbias cannot come from a diode, so a replica sink whose drain is held by an NMOS follower sets it, with a 0.3 pF dominant pole. ncas and pcas come from diode stacks that copy the OTA devices they bias.

## Filter

The highpass is the four-OTA loop of the plan, with G3 inverting. The lowpass is the damped two-integrator loop with every stage doubled. CA and CB are 36.5 and 18.25 pF, C3 and C4 are 24.3 and 48.6 pF, and C4 sees the 2 pF load as well. There is no CH: the gates at H already put the G2 loop pole near 250 Hz.

## Calibration

The replica's four OTAs integrate a 15 mV step from the ladder onto CR (3.98 pF). A trial resets CR, ramps for 16 clocks, swaps the replica inputs and disconnects CR for 4 clocks while the OTAs settle, reconnects CR flipped and ramps for 16 more. The flip cancels the replica's offset and any constant leakage on the ramp node to first order. The comparator then says whether the ramp passed Vth = 150 mV, and a pass clears the trial bit. Five trials after 16 clocks of warm-up take 221 clocks, 54 ms.

The search at each corner (`signoff sim signoff/hubal.toml calibration --corner CORNER --at temp=T`, schematic):

| Corner | Time | Code | Best code | Low edge | High edge | Tail copy, search / done |
|---|---|---|---|---|---|---|
| typical, 27 C | 54.28 ms | 12 | 11 | 8.30 Hz | 12.08 Hz | 87.7 / 89.0 pA |
| fast_hot, 70 C | 54.52 ms | 11 | 11 | 8.16 Hz | 11.83 Hz | 105.2 / 112.2 pA |
| slow_cold, 0 C | 54.52 ms | 16 | not measured | not measured | not measured | not measured |

At slow_cold the operating point of the small-signal decks was not found directly, so the edges there are missing (doc/failures, section edges at slow_cold without an operating point). The fast_hot row was run with a 20 us maximum step, the others with 10 us.

The logic's outputs reach the switches and the DAC through kit buffers, and the comparator reaches the logic through another. When pd is high, the comparator's output is clamped to vss and its bias is cut by a PMOS in each source. The replica's tails stay on pbias in both modes, so the shared line carries the same gates during the search and after done, and only its sink line is switched (nbr pulled to vss). An earlier pass switch on pbias moved the filter's tails by 3% at ff 70 C between the two modes (doc/failures, replica load on pbias changes with pd).

### Comparator

| Device | Size | Current | Why |
|---|---|---|---|
| tail MT | 20 DAC units, 1u/10u each | 5.4 nA | from pref, each copy its own instance |
| pair M1, M2 | 4u/4u PMOS, well on the tail | 2.7 nA each | small gate on the ramp node |
| mirror ML1, ML2 | 2 x 0.15u/10u NMOS a side | 3 nA | no series stack |
| keep-alive MK1, MK2 | one DAC unit a side | 0.27 nA | neither mirror side turns fully off |
| second stage MB, MN | 8 DAC units, 0.15u/10u NMOS | 2.2 nA | above MN's leakage at ff 70 C, which is about 1.1 nA with x2 at its floor |

The comparator has no series stack. The inner nodes of a stack float once it turns off, and at a decision ngspice could not follow them (doc/failures, comparator decisions stalled the transient). The mirror's small area costs offset, which the comparator bench prints with the delay at the replica's ramp slope (150 mV in 16 clock periods). With four units in MB the second stage sat at MN's leakage floor at ff 70 C and the search ended at code 0 (doc/failures, comparator second stage at its leakage floor).

| Corner | Offset | Delay | Supply on | Command |
|---|---|---|---|---|
| typical | -0.009 mV | 21.3 us | 7.2 nA | `signoff sim signoff/hubal.toml comparator --corner typical` |
| slow_cold | 0.045 mV | 21.7 us | 5.8 nA | `signoff sim signoff/hubal.toml comparator --corner slow_cold` |
| fast_hot | -0.38 mV | 40.3 us | 115 nA | `signoff sim signoff/hubal.toml comparator --corner fast_hot` |

At fast_hot y does not reach the rail, so the output NOR draws most of the 115 nA while the comparator is on.

## Known weaknesses

- The operating point of hubal_top at ss 1.08 V 0 C fails every stepping method and ngspice's transient fallback leaves the bias chain off (pbias 0.97 V, nbias 1 mV), while the bias bench, which starts from a transient, and the ota bench are fine at that corner.
- A maximum step above 20 us still ends the whole-IP transient with "timestep too small" at the reference node iref during the supply ramp (0.21 ms with 100 us at slow_cold), in the bias block's stacks.
- At fast_hot the output noise is 134 uVrms and the THD -38 dB, both outside the limits.
- At ff 70 C nbias clamps near vss, so the sinks carry about 1.1 times the tail instead of 0.75. The fold current grows, which costs power and noise at that corner only.
- The comparator's pref devices load pref differently while it is on and after done, so the DAC's current moves by 1.2 to 1.5% at typical and 6.3% at fast_hot between the search and use (doc/failures, comparator load on pref changes with pd).
- The comparator's input pair is small (4u/4u) to keep gate current off the ramp node, and its mirror has no stack, so its offset is larger than planned.
- The logic's leakage in the supply figure is that of its netlist held after a reset, not in its done state.
