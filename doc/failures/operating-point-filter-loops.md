# False operating points of the whole IP at ss

At ss 1.08 V 0 C the `.op` of hubal_top failed dynamic gmin, true gmin and source stepping, and ngspice then took the end of a 10 us transient as the operating point without an error. That state broke Kirchhoff's law (10 nA from iref, 0.31 nA in the MR diode, pbias near vdd), and `noise` printed 21942 uVrms and `stability` found no unity crossing. The same happened with the highpass alone or the lowpass alone on the bias block, while the bias block with ten OTAs whose outputs were held at vcm converged at once. The filter's DC loops are the cause: the highpass loop through G3 and G4 has a DC gain near 1.6e7, and stepping from a state with every bias off never reaches it. A smaller gmin (1e-15), more iterations, more gmin and source steps, `.nodeset` on the bias lines and filter nodes, and the transient-op window (`optran`, which gave NaN) did not help. A supply-ramp transient does reach it, but needs a 20 us maximum step through the ramp, minutes a run.

The small-signal benches now solve the circuit twice. The first `.op` holds the filter's integrating nodes (H, A, B, P, vout) at vcm with voltage sources, so no OTA loop is closed, and it converges at every corner. Every node voltage of that solution becomes a `.nodeset` of the second `.op`, on the real circuit, which Newton then solves directly (highpass alone at ss: H 0.5398 V, A 0.5400 V, B 0.5402 V). Each bench then checks the point it reached: no transient fallback in the log, every bias line within 5 mV of the held solution, and the MR diode's current within 5% of iref. A false point fails the bench instead of printing a figure (benches/deck.py, `small_signal`). With that, `noise` at slow_cold gives 77.3 uVrms and `stability` 62.7 deg, from true operating points (`signoff sim signoff/hubal.toml noise --corner slow_cold`, schematic, before the corner fixes of the OTA and the bias chain).
