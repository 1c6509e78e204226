# Replica load on pbias changed with pd

The replica's tail gates reached pbias through a PMOS pass (MPB) with a pull-up (MPU) to vdd, and its sinks reached nbias through an NMOS pass. In the switches bench the pass drew 59 pA from pbias while calibrating and the pair pushed 28 pA into it after done at fast_hot (13 and -0.3 pA at typical), and the four tails added 440 um2 of gate to pbias only while pd was low. pbias is a diode at Itune/8, about 1.7 nA, so the filter's tails differed by a few percent between the search and use, which the search cannot see.

The passes are gone. The replica OTAs now sit on pbias, nbias, ncas and pcas in both modes, and pd cuts their supply instead, with one PMOS (MPS, 0.5u/0.5u) from vdd to the replica's vr. With pd high vr falls until the tails carry only the switch's leakage, so the tails stay near their operating point and their gates draw nearly the same current as during the search.
