# Operating point of the damping fault at ss

The planted fault damping_bias_crossed crosses the nbias and ncas pins of one OTA of the lowpass's damping pair G7. Before the comparator got its own bias line and the ladder its larger units, the model bench solved the patched circuit at every corner and the fault moved model_centre to -2.84% at slow_cold. In the full run after those changes, the patched circuit's held operating point at slow_cold fell back to a transient with the 1e14 ohm shunts and again with 1e13, so signoff read no value there and could not show the catch.

By hand on a patched copy (`signoff sim signoff/hubal.toml model --corner slow_cold,typical,fast_hot`), the held point converged with 1e11 ohm shunts, but a held point solved again at 1e13 from it, and the run's own point from its nodesets, both fell back to a transient. Raising itl1 to 1000, or gminsteps or srcsteps to 100, did not help either. At typical and fast_hot the fault gave -7.78% and -15.00%. The unpatched circuit converges at every corner. This is open in signoff/pending.
