# Replica of eight OTAs at a 7.5 mV step

The built replica runs four OTAs at a 15 mV step, which asks each OTA for about 20 pA, 60% of its fold's clip (2S - T, about 33 pA at typical). The compression then follows each OTA's own foot. Of eight mismatch samples of the ota bench at typical (seed 11) one had a clip of 20 pA and gave 23% less current at 15 mV than its gm predicts. We tried eight OTAs at half the step, which gives the same ramp with each OTA at about a third of its clip. That sample then loses 0.3% (its own Iout-Vin sweep at 7.5 mV). The design was not kept, for the reasons below, and the figures are here for the next attempt.

## The design

The ladder was a string of 160 rhigh units of 2u/40u, with the step one unit (two series pairs in parallel, four units of area) and Vth twenty units, so Vth/dV stayed 20.00 at every corner. CR was 3.675 pF, and the stability bench counted eighteen OTAs on nbias. The ota bench (which now prints the step's current against the clip) gave, at commit 24021f3, extracted OTA:

| Corner | dV | Step current | Clip | Step / clip |
|---|---|---|---|---|
| typical | 7.46 mV | 10.2 pA | 32.6 pA | 31.4% |
| slow_cold | 6.72 mV | 10.1 pA | 31.6 pA | 31.9% |
| fast_hot | 8.19 mV | 9.4 pA | 40.3 pA | 23.4% |
| ss 1.32 V 0 C | 8.23 mV | 12.6 pA | 31.8 pA | 39.9% |
| ff 1.08 V 70 C | 6.68 mV | 7.6 pA | 35.9 pA | 21.0% |
| ss, bcs, 1.08 V 0 C | 6.70 mV | 10.0 pA | 31.6 pA | 31.8% |
| ff, wcs, 1.32 V 70 C | 8.21 mV | 9.5 pA | 40.3 pA | 23.5% |

## CR from the ramp's equation

With v the ramp node against t0, C = CR + Cp and I the eight OTAs' current at the step, each half adds I T / C (T = 16 clock periods), and the flip shares CR's charge with Cp:

    ramp = 2 N λ g dV T (1 - ε) / Ceff,    2 / Ceff = CR / C^2 + 1 / C

with λ = I(dV) / (g dV) and ε = N go T / C the charge that the OTAs' output conductance takes back. The comparator trips at Vth + Vtrip, and with Vth = 20 dV the step cancels: g_trip = 10 Ceff (1 + Vtrip / Vth) / (N λ T (1 - ε)). A truncating search is centred when g_trip = g(c* + 1/2), with c* the code at which the edges' errors are equal and opposite, which puts the half LSB in the design. At typical, g(c* + 1/2) = 1.338 nS (c* = 10.79 from the calibration bench's edges, the ota bench's 1.371 nS scaled to the IP's tail), λ = 1.000, ε = 0.2%, Vtrip = 0.77 mV, so Ceff = 4.150 pF. An .ac of the ramp node with CR open gave Cp = 244 fF at slow_cold and 268 fF at fast_hot (hand deck of hubal_top calibrating at code 16), which gives CR = 3.77 pF. The transistor ramp at typical, read from the trials of a calibration run at CR 3.75 pF, was 2.1% below the equation with that Cp, and CR took the ramp's measured Ceff as its basis, 3.675 pF. Where the 2.1% goes was not found.

## Idling the ladder

The replica's tails stay on pbias in both modes, and their thin-oxide gate conductance (about 4 pS a tail at ff 70 C) depends on where their drains sit. With the ladder cut at its top after done, every tap and the replica's inputs fell to vss, the tails' drains to about 0.5 V, and the eight tails drew about 18 pA more from pbias than in the search. A hand deck of hubal_top at code 16, ff 1.32 V 70 C, gave a tail copy of 100.66 pA after done against 99.66 pA calibrating, and the calibration bench printed a tail shift of -1.109% at fast_hot (-0.39% with four OTAs).

| Idle state of the ladder | Tail copy, after done / calibrating (hand deck) | What went wrong |
|---|---|---|
| cut at the top, taps at vss | 100.66 / 99.66 pA | search 1.9 LSB above the centring code at fast_hot (CR 3.75 pF) |
| cut at the bottom, taps at vdd | 98.72 / 99.84 pA | 1.1% the other way |
| cut at both ends, t0 tied to vcm | 99.55 / 99.84 pA | operating points, below |

With the string tied to vcm the replica's pair sits in subthreshold with its sinks cut, so its inner nodes hang on picoamperes. At slow_cold the edge sweep's solve at code 10 failed every stepping method (the retry with 1e13 ohm shunts, which the benches now make, solved it), and at typical the solve at code 12 had not finished after 18 CPU minutes when it was stopped. The trip offsets of that design, code_trip less code_centre (the design aims at +0.5), from the calibration bench at commits 24021f3 and bb2bcb7:

| Point | Code | Best code | Trip offset |
|---|---|---|---|
| typical | 11 | 11 | +0.29 LSB |
| slow_cold | 12 | 10 | +1.83 LSB |
| fast_hot | 17 | 17 | +0.88 LSB |
| ss, wcs, 70 C | 27 | 26 | +0.58 LSB |
| ff, bcs, 0 C | 6 | 6 | +0.24 LSB |

The spread over the corners, 1.6 LSB, is larger than the window of about 2 LSB that the one-LSB rows leave around +0.5, and slow_cold ended 2 LSB off. Part of it is known: at slow_cold the OTAs' current at the step is 1.2% under gm dV (λ = 0.988) against 1.003 at typical, and at fast_hot eight OTAs' output conductance takes 1.8% of the ramp against 0.2% at typical. The rest (about 0.6 LSB at slow_cold) was not found; the model of the ramp and a replica-only transistor trial agree within 0.3 LSB there (doc/sweeps.md), so it lies between the replica alone and the whole IP.

## Fix

None yet; the replica is back to four OTAs at 15 mV with CR 3.75 pF, and replica_step_clip stays in signoff/pending. A next attempt needs the replica's idle state to keep the search's bias and a well-defined operating point together (for example the sinks left on with the tails cut by series switches), and the slow_cold part of the corner spread found.
