# Operating points at picoamp currents

With ngspice's default abstol of 1 pA, the first OTA bench converged to operating points with internal stack nodes below vss and a 500 mV buffer offset, because every branch current is within a few abstol of zero. abstol of 1e-14 or less gave NaN in the PSP devices, and a behavioural bias loop with max() and min() made it worse. The project runs with abstol=1e-13 and rshunt=1e14 (6 fA at 0.6 V on each node, 1% of the output conductance), which converged at every corner. reltol=1e-4 stopped slow_cold transients with "timestep too small" where the default 1e-3 did not. A 1 pF pin capacitance on iref in the transient benches removed a "timestep too small" at the reference node when the replica powers up.

The whole-IP transients stopped with "timestep too small" at the reference node at 2.5, 15.7 or 46 ms, at the moments when the replica powers up or the comparator decides. ngspice's smallest step is 1e-11 of the maximum step, and these events needed steps near 1e-16 s. A maximum step of 100, 40 or 500 us failed, 20 us passed, as did chgtol=1e-16. Larger decoupling on iref and pref, a 10 Gohm path on iref, itl4=100 and reltol=3e-4 did not help on their own, and reltol=3e-4 broke operating points elsewhere. The transient benches now run with a 20 us maximum step, which costs CPU time after the search.
