# Replica load on pbias changes with pd

The replica's tail gates reach pbias through a PMOS pass (MPB) with a pull-up (MPU) to vdd. In the switches bench the pass draws 59 pA from pbias while calibrating and the pair pushes 28 pA into it after done at fast_hot (13 and -0.3 pA at typical), and the four tails add 440 um2 of gate to pbias only while pd is low. pbias is a diode at Itune/8, about 1.7 nA, so the filter's tails differ by a few percent between the search and use.

We tried keeping the replica's gates on pbias and nbias in both modes and cutting its supply with one PMOS (0.5u/0.5u) instead, with and without a 0.15u/10u keeper from vdd on pbias. With pd high the replica's sinks pull its supply down to 0.30 V (0.34 V with the keeper), so the tails' gates sit 0.6 V above their channels and tunnel more. In the switches bench at typical the replica pushed 6.0 pA into pbias while searching and drew 15.2 pA after done, and pbias moved by 371 uV between the modes, about 1% of the tail current, which is worse than the pass. That change was not kept. A footer in the replica's vss, which leaves the tails' sources at vdd, is the next candidate.

We did not build the footer. The OTA ties its NMOS bulks to its vss pin, so a footer would put the replica's NMOS bulks on a switched node, which needs an isolated p-well, and an off footer is again the inner node of an off stack. Instead the replica's tails are now tied to pbias in both modes and the pass and pull-up are gone. Only the sinks are switched (nbr to vss). With the sinks cut, the replica in the done state no longer carries a regulated tail current, but its tails stay on the same line with their sources at vdd, so their gate current hardly changes. In a bench with two copies of the bias block and one replica each, at code 12 with the filter's gate loads, the tail of a filter OTA moved by +3.2% between the search and done at ff 70 C with the pass and by -0.1% (replica's output at vcm) to -1.0% (output at the powered-down ladder) without it, and by about 0.1% either way at typical and ss. In the whole IP the tail copy of the calibration bench still moves by 6.3% at fast_hot, from pref rather than pbias (see comparator load on pref).
