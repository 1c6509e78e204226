# Replica sink pull-down leaked from nbias

The switches bench printed 2155 pA of load on nbias while calibrating at fast_hot, against the 2 nA pull-down of the nbias loop. Two things added up. The bench tied four instances of hubal_switches, three of them in states that calibrate, to the same nbias source, so the figure was four loads. Each load was itself 0.55 nA, and almost all of it was the off leakage of MND, the replica's sink-line pull-down (4 x 0.15u/2u NMOS, drain at nbias through the on pass switches, gate at vss). The pass switches' own gate current was under 3 pA each.

We made MND a stack of eight 0.15u/0.13u segments, whose halo implants hold it to about 15 pA at ff 70 C, and gave each other instance of the bench its own source. The switches bench then printed a load of -2.8 pA at typical, -0.3 pA at slow_cold and -13.6 pA at fast_hot, and -1.5 to 6.5 pA at the ss crossings and -13.6 pA at ff 1.32 V 70 C (`signoff sim signoff/hubal.toml switches` and `signoff sim tools/crossings.toml switches`, schematic, hand runs at commit 24021f3), under a tenth of the pull-down everywhere. The unpatched IP met every row with it. In the full CI run of commit 56ca95e, though, the planted fault damping_tail_on_vdd (one G7 tail on vdd) lost its operating point at slow_cold: the model bench's held point fell back to a transient and its retry with 1e13 ohm shunts stopped with "timestep too small" at node iref, so signoff read no value there and could not show the fault caught. The same patched copy with the old MND converged and gave a centre error of -15.97% (`signoff sim signoff/hubal.toml model --corner slow_cold`, hand run).

## Second attempt: MND's source on pdn

With MND's source on pdn instead of vss, nbr is the low end of an off MND while calibrating and its Vgs is -V(nbr) rather than zero. The switches bench printed a load of -52.7 pA at fast_hot, -3.2 pA at typical and -0.3 pA at slow_cold, and -32.4 pA at ff 1.08 V 70 C (`signoff sim tools/crossings.toml switches`, schematic, hand run on a working copy). The unpatched model bench converged at slow_cold (0.085% centre error), but the planted fault damping_tail_on_vdd lost its operating point there once more: gmin and source stepping failed and the transient op stopped at node iref, and with nodesets on pdn, pdb and nbr it ended only in a transient op, which the bench rejects. The fault's operating point at ss had followed every change of the pull-down's done-state path so far: MND then drove nbr into a logic node, and five segments in place of four also failed.

## Fix

MND keeps four 0.15u/2u segments from nbr to vss in the done state, as in the circuit that signed off: three in MND and one in a foot MNE, with the node nd between them lifted to vdd by a long PMOS MNP while pd is low, as MNM lifts the pass switch's inner node. nbr is then the low end of MND's off stack while calibrating, and the load on nbias falls from 539 pA to -61.2 pA at fast_hot (-3.3 pA at typical, -0.3 pA at slow_cold, -40.8 pA at ff 1.08 V 70 C and -1.5 pA at ss 1.32 V 0 C; `signoff sim tools/crossings.toml switches`, schematic, hand run on commit 5d1e27f), under a tenth of the nbias loop's pull-down. nbr after done sits at 0.78 mV at fast_hot, as before. The planted fault's model bench at slow_cold then converged and caught the fault with a centre error of -15.98% (hand run on a patched copy). The full CI figures of the landed circuit are in doc/design.md (Calibration).

With the new pull-down, the replica bench (benches/replica.sp, run by `make sweep`, outside CI) stopped at slow_cold during its supply ramp with "timestep too small" at iref, 0.3 ms in, with its 10 us maximum step; gear integration did not help. With a 5 us maximum step it runs through and reads a first half of 71.45 mV, the same as a run with 10 us steps and 2 pF on iref in place of 1 pF (hand runs of the bench's deck). The bench now takes 5 us steps.
