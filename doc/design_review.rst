Design review
=============

The plan was reviewed twice before design work, by reading and hand calculation. Each finding below is
a case that fails in the plan as first written, with its severity, what the design does about it and
the bench or run that covers it. Findings R1 to R10 come from the first review and C1 to C3 from the
second. Where a case is still open, it is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - A non-inverting G3 gives the highpass a pole at +26 per second, so H runs to a rail in 40 ms.
     - blocks every filter row
     - G3 takes vcm on its + input and H on its - input (spice/hubal_filter.sp).
     - ``stability`` at every corner (each section loop broken with its real loads), ``calibration``
       at every corner (the highpass edge from v(H)/vd).
   * - R2
     - A 30 mV replica step compresses the pair's current by 6 to 7%, so a CR sized on small-signal
       gm lands 2.5 to 4 LSB above the best code.
     - blocks calibration_code
     - dV of 15 mV and Vth of 150 mV from one rhigh string (ratio 10.00 in the ``ladder`` bench at every
       corner), the replica inputs swapped and CR flipped at mid-window.
     - ``calibration`` prints code_error_lsb at every corner. The hand runs at ff 1.08 V 70 C and
       ss 1.32 V 0 C have not been made yet.
   * - R3
     - With 2qI per device and the kit's flicker the output noise is 75 to 97 uVrms, not 50.
     - blocks noise at fast_hot
     - Paired lowpass OTAs, lowpass capacitors near the 50 pF limit, large PMOS input pair.
     - ``noise`` at every corner (86 uVrms typical, 134 uVrms fast_hot, open); the OTA's own density
       at 10 Hz from ``ota`` is listed beside it in the README.
   * - R4
     - The cascade peaks at 0.69 and has no -3 dB crossing of its own, so edges read at vout are wrong.
     - blocks low_edge, high_edge
     - The lower edge is read from v(H)/vd and the upper from v(vout)/v(H), each against a section
       gain of 1.
     - benches/measure.py, tested on known biquads, a swapped section and a response with no crossing
       (tests/test_measure.py); ``calibration`` and ``mismatch`` probe H.
   * - R5
     - A free-running clock costs about 120,000 steps a simulated second, so ``top`` takes 10 to 30
       minutes a corner.
     - CI time-out risk
     - The bench clock stops at 60 ms, after done, and sets no breakpoints after that; one window
       from 0.6 s to 1.6 s holds all three tones. The maximum step had to be 20 us, not 0.5 ms, to
       get through the comparator's decisions (doc/failures, operating points at picoamp currents).
     - The README records each bench's CPU time from the last CI run.
   * - R6
     - About 18 nA of logic leakage and 66 nA of decap fill are outside the supply figure, and a
       floating comparator output draws crowbar current in the first flip-flop.
     - blocks supply_current in silicon
     - ``top`` adds the leakage of the Yosys netlist in kit cells to the analog current; no decap
       fill; the comparator output is clamped to vss when powered down and reaches the logic through
       a kit buffer.
     - ``top`` prints idd_analog_na, idd_logic_na and idd_na. The logic netlist is held after a
       reset, not in its done state (doc/failures, leakage of the kit-cell netlist).
   * - R7
     - At 70 C with wcs capacitors the needed code is 30.4 of 31, 0.6 LSB spare.
     - degrades edge margin hot
     - Itune = (40 + code) x 0.27 nA, nominal code 12.
     - ``dac`` prints the current at codes 0, 12 and 31. The crossing at 70 C with wcs capacitors is
       covered by C1.
   * - R8
     - With 50 um2 devices one of 20 samples falls outside 10% on the upper edge with 18% chance.
     - fails mismatch_high_edge
     - The gm-setting device is now the PMOS tail (110 um2); the sinks set only the offset; the
       lowpass OTAs are paired.
     - ``mismatch`` at its 20 samples: lower edge -5.7 to +10.7% (one sample out, open), upper edge
       -7.5 to +8.6%.
   * - R9
     - After pd falls the replica's mirror gates charge for 1 to 2 ms, so the first ramp runs 19% fast.
     - blocks calibration_code at fast_hot
     - 16 clocks of warm-up after pd falls.
     - ``calibration`` prints time_ms at every corner. The plot of the first trial's ramp at fast_hot
       has not been made yet.
   * - R10
     - Tones read right after done show the 0.2 s start-up slew; the least damped loops are each
       section's own two-integrator loop.
     - blocks function rows, stability
     - ``top`` starts from a supply ramp and reads its tones from 0.6 s; ``stability`` takes the
       worst of the highpass loop, the lowpass loop, G2's loop and G7's loop.
     - ``top``, ``stability`` at every corner.
   * - C1
     - The three sign-off corners all need codes near 12, so a search that always ends on 13 passes.
       At 70 C with wcs capacitors the filter needs a distant code.
     - hides a broken search
     - Calibration rows of the project's own at ss 70 C with wcs capacitors (slow_cold moved to 70 C)
       and at ff 0 C with bcs capacitors (fast_hot moved to 0 C), with the same limits.
     - ``calibration`` under the rows calibration_code_hot_wcs and calibration_code_cold_bcs in
       signoff/hubal.toml.
   * - C2
     - The replica's input swap has no settling time, so trials 2 to 5 start differently from trial 1
       and the MSB decision can be wrong by 3 LSB at 60 C.
     - blocks calibration_code off the corners
     - Each trial has a 4-clock settle after the swap in which CR is disconnected and r is held at V0;
       the warm-up ends with the same swap transition as the other trials. The search takes 221 clocks
       (54 ms).
     - ``calibration`` at every corner and under C1's rows.
   * - C3
     - After calibration at 10 C the edges fall 12% when the die warms to 45 C, while done stays high.
     - blocks the edge rows in use
     - done falls as soon as a new search starts. The port table states that a new cal_en edge is
       needed after the die temperature moves by more than 15 C.
     - Not built yet: a run that calibrates, changes temperature and calibrates again (listed in
       signoff/pending).
