# Replica sink pull-down leaked from nbias

The switches bench printed 2155 pA of load on nbias while calibrating at fast_hot, against the 2 nA pull-down of the nbias loop. Two things added up. The bench tied four instances of hubal_switches, three of them in states that calibrate, to the same nbias source, so the figure was four loads. Each load was itself 0.55 nA, and almost all of it was the off leakage of MND, the replica's sink-line pull-down (4 x 0.15u/2u NMOS, drain at nbias through the on pass switches, gate at vss). The pass switches' own gate current was under 3 pA each.

We made MND a stack of eight 0.15u/0.13u segments, whose halo implants hold it to about 15 pA at ff 70 C, and gave each other instance of the bench its own source. The switches bench then printed a load of -2.8 pA at typical, -0.3 pA at slow_cold and -13.6 pA at fast_hot, and -1.5 to 6.5 pA at the ss crossings and -13.6 pA at ff 1.32 V 70 C (`signoff sim signoff/hubal.toml switches` and `signoff sim tools/crossings.toml switches`, schematic, hand runs at commit 24021f3), under a tenth of the pull-down everywhere. The unpatched IP met every row with it. In the full CI run of commit 56ca95e, though, the planted fault damping_tail_on_vdd (one G7 tail on vdd) lost its operating point at slow_cold: the model bench's held point fell back to a transient and its retry with 1e13 ohm shunts stopped with "timestep too small" at node iref, so signoff read no value there and could not show the fault caught. The same patched copy with the old MND converged and gave a centre error of -15.97% (`signoff sim signoff/hubal.toml model --corner slow_cold`, hand run).

## Fix

None landed. MND is back at 4 x 0.15u/2u and the bench keeps one source an instance, so it now prints the load of one replica's switches: 6.4 pA at typical, -0.2 pA at slow_cold and 539 pA at fast_hot. The row replica_nbias_load stays in signoff/pending. The halo stack needs an operating point that holds with the planted fault at ss, or a fault that the model can still be shown to catch there.
