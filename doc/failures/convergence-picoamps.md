# Operating points at picoamp currents

With ngspice's default abstol of 1 pA, the first OTA bench converged to operating points with internal stack nodes below vss and a 500 mV buffer offset, because every branch current is within a few abstol of zero. abstol of 1e-14 or less gave NaN in the PSP devices, and a behavioural bias loop with max() and min() made it worse. The project runs with abstol=1e-13 and rshunt=1e14 (6 fA at 0.6 V on each node, 1% of the output conductance), which converged at every corner. reltol=1e-4 stopped slow_cold transients with "timestep too small" where the default 1e-3 did not. A 1 pF pin capacitance on iref in the transient benches removed a "timestep too small" at the reference node when the replica powers up.
