# Gate current on the bias lines

The first filter run, on a bench bias fixture whose pbias diode took the 88 pA of one tail, put the edges at 6.5 and 10.4 Hz instead of 8 and 12 Hz. Every integrator was 15% slow. pbias sat 4.9 mV above its value with two OTAs, because the ten tails' 1100 um2 of thin-oxide gate drew about 12 pA from the diode. A 100 um2 PMOS draws 0.4 to 2 pA at these biases and an NMOS more. With the diode at ten times the tail current (880 pA) the edges came back to 7.7 and 12.4 Hz. hubal_bias runs its pbias diode at Itune/8 for the same reason, and every bias line sees its full gate load in the bias bench.
