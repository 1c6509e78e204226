Design review
=============

The plan was reviewed twice before design work, by reading and hand calculation, and the first whole
circuit was reviewed once more by rerunning its benches. Each finding below is a case that fails, with
its severity, what the design does about it and the bench or run that covers it. Findings R1 to R10
come from the first review of the plan, C1 to C3 from the second, F1 to F10 from the review of the
first circuit, and S1 to S9 from the review of the signed-off design. Where a case is still open, it is
listed in signoff/pending.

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
     - ``calibration`` prints code_error_lsb at every corner. Hand runs (doc/crossings.md): 0 LSB at
       ss 1.32 V at 0 and 70 C and ff 1.08 V 0 C, and 1 LSB at ff 1.08 V 70 C, where the step is smallest
       (CR 3.75 pF).
   * - R3
     - With 2qI per device and the kit's flicker the output noise is 75 to 97 uVrms, not 50.
     - blocks noise at fast_hot
     - Paired lowpass OTAs, lowpass capacitors near the 50 pF limit, large PMOS input pair.
     - ``noise`` at every corner (78.8 uVrms typical, 96.7 uVrms fast_hot, extracted core); the OTA's own density
       at 10 Hz from ``ota`` is listed beside it in the README.
   * - R4
     - The cascade peaks at 0.69 and has no -3 dB crossing of its own, so edges read at vout are wrong.
     - blocks low_edge, high_edge
     - The lower edge is read from v(H)/vd and the upper from v(vout)/v(H), each against its own
       section's passband (F5).
     - benches/measure.py, tested on known biquads, a swapped section and a response with no crossing
       (tests/test_measure.py); ``calibration`` and ``mismatch`` probe H.
   * - R5
     - A free-running clock costs about 120,000 steps a simulated second, so ``top`` takes 10 to 30
       minutes a corner.
     - CI time-out risk
     - The bench clock stops at 60 ms, after done, and sets no breakpoints after that; one window
       from 0.6 s to 1.6 s holds all three tones. The maximum step had to be 20 us, not 0.5 ms, to
       get through the comparator's decisions, and 10 us since the drawn fold and the larger bias
       chain (doc/failures, operating points at picoamp currents).
     - The README records each bench's CPU time from the last CI run.
   * - R6
     - About 18 nA of logic leakage and 66 nA of decap fill are outside the supply figure, and a
       floating comparator output draws crowbar current in the first flip-flop.
     - blocks supply_current in silicon
     - ``top`` adds the leakage of the OpenROAD flow's routed netlist in kit cells to the analog
       current; the flow fills with sg13g2_fill cells only, no decap; the comparator output is clamped to vss when powered down and reaches the logic through
       a kit buffer.
     - ``top`` prints idd_analog_na, idd_logic_na and idd_na, with the logic in its done state (F9);
       CI run of e985b99: 71.3 nA at typical, 27.2 nA of it logic.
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
     - ``mismatch`` at its 20 samples: lower edge -4.2 to +2.7%, upper edge -6.3 to +4.1% with the
       drawn core (README).
   * - R9
     - After pd falls the replica's mirror gates charge for 1 to 2 ms, so the first ramp runs 19% fast.
     - blocks calibration_code at fast_hot
     - 16 clocks of warm-up after pd falls. At slow_cold nbias itself was not up by the first trial
       after the supply ramp, until the nbias loop's CC was tied to vdd (doc/failures, first trial of
       the search at slow_cold).
     - ``calibration`` prints time_ms and the code error at every corner, and saves the ramp. The
       datasheet plots every trial's ramp at fast_hot from the full CI run; the first runs like the
       later ones.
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
     - ``recalibration`` (hand run at typical, commit c51b564, extracted OTA and DAC): code 11 at 27 C
       gives 8.17 and 11.92 Hz, held at 42 C 7.72 and 11.27 Hz, a second search there code 13 with
       8.04 and 11.72 Hz.
   * - F1
     - At ss the whole IP's .op fails every stepping method and ngspice takes the end of a 10 us
       transient as the operating point: 0.31 nA in the reference diode against 10 nA, noise 21942
       uVrms, no loop crossing.
     - voids noise and stability at slow_cold
     - The small-signal benches solve the circuit first with the filter's integrating nodes held at
       vcm, then solve the real circuit from nodesets of every node of that solution. Each checks that
       no transient fallback was used, that every bias line lies within 5 mV of the held solution and
       that the reference diode carries iref within 5% (benches/deck.py, tests in
       tests/test_benches.py).
     - ``noise``, ``stability``, ``mismatch`` and the .ac runs of ``calibration`` print op_* figures
       at every corner and fail on a false point.
   * - F2
     - The calibration transient stops with "timestep too small" at the comparator's first decision at
       slow_cold, and at another decision off the corners.
     - voids every transient row at slow_cold
     - The comparator has no series stack, whose inner nodes float at a decision. The transient
       benches run with a 10 us maximum step (the search stopped with 20 us at typical).
     - ``calibration``, ``top`` and ``thd`` at every corner; the crossings in doc/crossings.md.
   * - F3
     - The folding sinks leak 49 pA at zero Vgs at ff 70 C against 66 pA of design current, so the
       fold carries 1.24 times the tail and the noise at fast_hot is 134.5 uVrms.
     - blocks noise, THD, calibration_code at fast_hot
     - Both sinks stand on a shared foot of 32 minimum-length segments, whose halo implant keeps its
       zero-Vgs leakage near 7 pA at ff 70 C. The sinks now carry 0.66 of the tail at typical and 0.71
       at fast_hot.
     - ``ota`` prints every branch current at every corner (README); ``noise`` at fast_hot.
   * - F4
     - The OTA's offset of -6.3 mV at fast_hot adds up around the lowpass DC loop and G5 works on the
       bend of its Iout-Vin, THD -38 dB.
     - blocks thd at fast_hot
     - Follows F3; the input pair is two 5u/10u segments, which halves its drain junction and gate
       overlap at the fold. Offset at fast_hot -0.5 mV (buffer) and 1.3 mV (output held).
     - ``ota`` prints offset_mv and offset_held_mv at every corner; ``thd`` at every corner.
   * - F5
     - Edges read against a gain of 1 take a passband gain error for an edge error, about 3% at
       fast_hot.
     - misreads both edges
     - The lower edge is the -3 dB point against the highpass gain at five times the edge, the upper
       against the lowpass gain a decade or more below its edge. The sweep runs from 0.5 to 100 Hz.
     - benches/measure.py, tested with passband gains of 0.93 and 1.07 in both sections and with a
       drooping passband (tests/test_measure.py).
   * - F6
     - The replica's pbias pass draws 59 pA from pbias while calibrating and pushes 28 pA into it after
       done at fast_hot, so the filter's tails differ between search and use.
     - calibration error of a few percent
     - The replica's tails stay on pbias in both modes with no pass switch; only its sink line is
       switched. A filter tail copy moves by -0.1 to -1.0% between the modes at ff 70 C, against
       +3.2% before (hand run). The comparator's gates moved pref in the same way and now sit on
       their own diode, fed from the reference diode and on in both modes.
       Itune then moves by under 0.02% between the modes (hand deck, doc/design.md).
     - ``calibration`` prints tail_search_pa and tail_done_pa.
   * - F7
     - The shared bias chain gives a common sigma(gm) of 3.37%, and one mismatch sample of the lower
       edge falls at +10.7%.
     - blocks mismatch_low_edge
     - Reference, divide-down and pbias mirrors of 200 to 400 um2, ratios by counts of identical
       segments, every copy its own instance. Chain sigma 1.33% in 120 hand-run samples.
     - ``mismatch`` at its 20 samples (README gives the spread and its common and differential parts).
   * - F8
     - The comparator's tail is half the current its comment states, and its bench biases it at twice
       the IP's current.
     - hides comparator delay and offset
     - Sizes and comments agree (20 units of its own 0.3 nA diode line, 6 nA); the bench biases it
       from the reference diode of hubal_bias, as in the IP, and prints offset and delay at the
       replica's ramp slope.
     - ``comparator`` at every corner and at the crossings (doc/crossings.md).
   * - F9
     - The logic's leakage is taken after a reset, not in its done state.
     - supply_current not measured as specified
     - The routed kit-cell netlist is loaded with the done state of an RTL search and checked against it;
       its current is read with the clock stopped and, from the charge of two clock periods, with the
       clock running.
     - ``top`` prints idd_logic_na and idd_logic_clocked_na; ``logic_leak`` alone at every corner.
   * - F10
     - The nbias loop's stability is never shown, and smaller sinks put more gate on nbias.
     - stability requirement
     - CC 0.6 pF, follower MF and a 2 nA pull-down sized with the new sinks; 71.7 to 74.8 deg.
     - ``stability`` opens the loop at MF's gate with fourteen OTAs on nbias, under the same row.
   * - S1
     - Over eight mismatch samples at typical the search ended 0 to 4 LSB from the code that best sets
       each sample's edges, and moved edges from about 3% to 8% off in the large misses.
     - the main figure holds for the nominal channel only
     - Open. S2 and S3 are its causes (below). The calibration bench now prints, beside the searched and
       the best code, code_trip (the code at which the ramp meets the threshold, from a line through the
       five trials' margins), code_centre (the code at which the two edges' errors are equal and
       opposite) and their difference, which a truncating search needs at +0.5 LSB. Over 8 samples at
       typical and 8 at fast_hot (seed 7, design of commit 5d1e27f) the code offset is 3.55 and 2.06 LSB
       rms, and two typical samples end outside the band after their search.
     - ``make montecarlo`` (doc/montecarlo.md): the calibration bench on 8 fixed-seed mismatch samples at
       typical and 8 at fast_hot; signoff/pending (search:montecarlo_sigma).
   * - S2
     - The replica's 15 mV step asks about 20 pA of each OTA, about 60% of its fold's clip, and the
       compression then follows each OTA's own foot (one of eight samples at 70% of a 20 pA clip).
     - search error over mismatch and supply
     - Not landed. The ota bench now reads the step from the ladder and prints step_clip_pct; the row
       replica_step_clip holds it to 40%. Eight OTAs at a 7.5 mV step met it at every corner and
       crossing (23 to 40%), but none of three ways of idling the ladder kept both the search's tail
       and the operating points right (doc/failures, replica of eight OTAs at a 7.5 mV step). It shows in
       time too: after the swap the OTAs' mirror gate rises on the starved side's small current and is
       still settling 2 ms into the second half, about 0.6 LSB of ramp at typical (doc/design.md,
       Centring the search).
     - ``ota`` at every corner under replica_step_clip, listed in signoff/pending.
   * - S3
     - The comparator's mirror of about 3 um2 gives about 3 mV of trip error sigma, near one LSB.
     - search error over mismatch
     - Open after three recorded attempts. A mirror of two 0.3u/60u units a side gave 1.47 mV but stalled
       the whole-IP search at ff 0 C. The comparator bench now prints trip_mv and the input capacitance
       on the ramp node.
     - ``comparator`` on mismatch samples (signoff prints the sigma); signoff/pending
       (search:comparator_trip_sigma).
   * - S4
     - The model's search misses the transistors' by 2 to 4 LSB and gives every replica OTA the nominal
       Iout-Vin curve.
     - the 1000-channel yield is not a prediction
     - model/sweep.py now integrates the ramp with each replica OTA's own currents at the step, the
       OTAs' output conductance and the ramp node's capacitance and leakage from the comparator and
       switches benches, and takes the comparator's trip spread from delay_mv. On the landed replica its
       nominal search lies -1, -1 and 0 LSB from the calibration bench's at typical, slow_cold and
       fast_hot (within 1 LSB), and its ramp 0.4 to 0.8 LSB above the replica bench's. With the OTAs'
       static step currents its code error sigma (1.10 LSB) fell short of the transistor samples' at
       typical; it now draws each channel's replica ramp from the replica bench's own mismatch samples
       and gives 4.59 and 2.64 LSB, inside the transistors' intervals at typical and fast_hot. After the
       search 63.3%, 38.6% and 93.9% of its channels are inside, against the 99.7% target.
     - ``make sweep`` (doc/sweeps.md), with the Monte Carlo samples beside it; signoff/pending
       (model:search_agreement, model:yield_after_search).
   * - S5
     - At ff 70 C the replica's switches passed about 2.2 nA into nbias while calibrating, against the
       loop's 2 nA pull-down.
     - search at fast_hot, filter bias after a code change
     - Fixed at the third attempt. The figure summed four bench instances; each one's 0.55 nA was the
       off leakage of the sink-line pull-down MND. MND's foot is now lifted to vdd while calibrating, so
       nbr is the low end of its off stack: -61 pA at fast_hot and at most 61 pA at every crossing. A halo
       stack and MND's source on pdn each lost the planted damping fault's operating point at ss
       (doc/failures, replica sink pull-down leaked from nbias). With it, nbias moves by 0.10 mV between
       the search and use at fast_hot, against 1.14 mV before.
     - ``switches`` at every corner under replica_nbias_load (at most 200 pA, met);
       ``calibration`` prints nbias_search_mv and nbias_shift_mv; ``tools/crossings.toml switches``
       (doc/crossings.md).
   * - S6
     - Phase margin, noise and code error stand at their limits at some corners and crossings.
     - no margin inside the ranges
     - Not built yet; the next piece of work.
     - The rows as they stand.
   * - S7
     - One signoff run's benches take about 11700 CPU seconds, about 98 minutes on two cores.
     - CI near its time limit on a 2-core machine
     - Not built yet; the next piece of work. The README records the benches' CPU time of the full CI run.
     - README.
   * - S8
     - The drawn OTA cannot be abutted, and the devices that set gm against the DAC are not drawn.
     - drawn channel
     - Not built yet, with the drawn channel.
     - none yet
   * - S9
     - After a 10 us supply ramp with cal_en 1 ms later, the search at typical ended 5 LSB high (hand
       run, extracted OTA and DAC).
     - wrong code with done high
     - Pin tables state the 1 ms ramp.
     - none
