# Comparator decisions stalled the transient

The calibration search at slow_cold stopped with "timestep too small" at 16.19 ms, as the first trial's ramp crossed the threshold: x2 rose from 0.10 to 0.20 V and y began to fall, before any logic edge. ngspice named pref, the DAC gate line that biases the comparator, but pref only carried the symptom. A bench with the comparator alone on a pref diode, ramped through its threshold, failed the same way in 25 of 35 runs over seven corners and crossings and five maximum steps (5 to 200 us), and no option (itl4, trtol, abstol, vntol, gmin, maxord, method) changed that.

The cause was the series stacks. The NMOS mirror (8 x 1u/10u a side), the second-stage NMOS (2 x 0.15u/5u) and the pd switches (2 x 0.5u/10u) each have inner nodes that float once the stack turns off, at one side of a full decision or before it. At picoamp leakage their conductance is near the 1e-14 S shunt, a Newton step at a decision throws them far off, and the PSP devices return currents from which the step never recovers. With no stack in the comparator the same bench ran 35 of 35. The mirror is now two parallel 0.15u/10u copies a side, MN and the pd switches are single devices, and one DAC unit into each mirror side keeps either side from turning fully off. The mirror's matching area drops from 80 to 3 um2, which is the price (see the offset in the comparator bench).
