# Operating point of the damping fault at ss

The first planted fault for model_centre, damping_bias_crossed, crossed the nbias and ncas pins of one OTA of the lowpass's damping pair G7. Before the comparator got its own bias line and the ladder its larger units, the model bench solved the patched circuit at every corner and the fault moved model_centre to -2.84% at slow_cold. In the full run after those changes, the patched circuit's held operating point at slow_cold fell back to a transient with the 1e14 ohm shunts and again with 1e13, so signoff read no value there and could not show the catch.

By hand on a patched copy (`signoff sim signoff/hubal.toml model --corner slow_cold,typical,fast_hot`), the held point converged with 1e11 ohm shunts, but a held point solved again at 1e13 from it, and the run's own point from its nodesets, both fell back to a transient. Raising itl1 to 1000, or gminsteps or srcsteps to 100, did not help either. At typical and fast_hot the fault gave -7.78% and -15.00%. The unpatched circuit converges at every corner.

The model checks that every OTA's inputs and output are wired as its equations say, so the slip has to be on a bias pin. Other slips on G7b, each run at slow_cold on a patched copy with the model bench:

| Slip on G7b | Result at slow_cold |
|---|---|
| pcas pin on pbias | centre error +0.04%, too small to catch |
| pbias pin on pcas | no operating point (transient fallback) |
| ncas pin on nbias | centre error -1.00%, too small to catch |
| pbias pin on vdd | centre error -15.98% |

## Fix

The planted fault is now damping_tail_on_vdd: G7b's tail bias pin on vdd, which turns that OTA's tail off. The patched circuit has its operating point at all three corners, and the model bench gave centre errors of -16.08% at typical, -15.98% at slow_cold and -15.85% at fast_hot (`signoff sim signoff/hubal.toml model --corner slow_cold,typical,fast_hot` on a patched copy, extracted core).
