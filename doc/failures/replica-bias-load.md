# Replica load on pbias changes with pd

The replica's tail gates reach pbias through a PMOS pass (MPB) with a pull-up (MPU) to vdd. In the switches bench the pass draws 59 pA from pbias while calibrating and the pair pushes 28 pA into it after done at fast_hot (13 and -0.3 pA at typical), and the four tails add 440 um2 of gate to pbias only while pd is low. pbias is a diode at Itune/8, about 1.7 nA, so the filter's tails differ by a few percent between the search and use.

We tried keeping the replica's gates on pbias and nbias in both modes and cutting its supply with one PMOS (0.5u/0.5u) instead, with and without a 0.15u/10u keeper from vdd on pbias. With pd high the replica's sinks pull its supply down to 0.30 V (0.34 V with the keeper), so the tails' gates sit 0.6 V above their channels and tunnel more. In the switches bench at typical the replica pushed 6.0 pA into pbias while searching and drew 15.2 pA after done, and pbias moved by 371 uV between the modes, about 1% of the tail current, which is worse than the pass. That change was not kept. A footer in the replica's vss, which leaves the tails' sources at vdd, is the next candidate.
