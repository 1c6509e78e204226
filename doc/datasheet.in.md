# Hubal datasheet

Hubal is a self-tuning alpha-band bandpass filter for one channel of a multichannel EEG front end, in IHP SG13G2 (sg13_lv devices, cap_cmim). A second-order Butterworth highpass at 8 Hz is followed by a second-order Butterworth lowpass at 12 Hz, each a gm-C loop of subthreshold OTAs that share one bias. At start-up a 5-bit successive-approximation search trims the shared bias until a replica integrator matches a fixed count of clock periods, so that both edges land within 10% of 8 and 12 Hz.

## Block diagram

```
 vinp, vinn ─► highpass 8 Hz (G1 to G4, CA, CB) ─► H ─► lowpass 12 Hz (G5, G6, G7 paired, C3, C4) ─► vout
 iref ─► hubal_bias ─► hubal_dac (code) ─► hubal_bias ─► pbias, nbias, ncas, pcas of every OTA
 clk, rst_n, cal_en ─► hubal_cal ◄─ hubal_comparator ◄─ hubal_replica (4 OTAs, CR) ◄─ hubal_ladder
                          └─► code[4:0], done; rst, conn, flp, swp, pd ─► hubal_switches
```

## Pins

| Pin | Dir | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vinp, vinn | in | differential input around vcm, from a source of 100 kohm each |
| vcm | in | mid-supply common-mode voltage |
| iref | in | 10 nA sunk into the IP |
| clk | in | 4.096 kHz; it may stop once done is high |
| rst_n | in | asynchronous reset, active low; sets code 12 with done low |
| cal_en | in | a rising edge starts a search, a falling edge during a search aborts it; it may rise 1 ms after vdd and iref are up, after a supply ramp of 1 ms as in the calibration bench. After a 10 us ramp, a search started 1 ms later failed at typical |
| vout | out | filtered signal around vcm, drives 2 pF |
| code[4:0] | out | tuning code |
| done | out | calibration finished and code valid |

## Operating conditions

| Parameter | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Junction temperature | 0 to 70 C |
| Reference current | 10 nA |
| Clock | 4.096 kHz |
| Output load | 2 pF |

## Operation

After the supply ramp, release rst_n and raise cal_en. The search takes 54.3 to 54.5 ms (16 warm-up clocks and five trials of 41 clocks), after which done rises, the code is held and the replica, comparator and ladder are powered down. The comparator's own bias diode stays on, 1.5 nA. The filter's capacitor nodes settle from the supply ramp in about 0.6 s, which runs at the same time as the search.

The edges drift by about -0.37%/K at a held code, because the OTAs' gm at a fixed current falls as 1/UT. At typical, a search at 27 C ends at code 11 with edges of 8.17 and 11.92 Hz; with code 11 held at 42 C the edges fall to 7.72 and 11.27 Hz, still inside the limits, and a new search there ends at code 13 with 8.04 and 11.72 Hz (recalibration bench, `signoff sim signoff/hubal.toml recalibration --corner typical`, extracted OTA and DAC, hand run at commit c51b564 with CR 3.75 pF). At that drift the high edge reaches its limit about 25 C above the temperature of the search. We recommend a new cal_en edge after the die temperature has moved by more than 15 C.

The supply current after calibration is dominated by the OTAs' bias and by the logic's leakage, which grows steeply with temperature and process. The top bench of the full CI run named below gives 72.9 nA at typical (45.7 nA analog, 27.2 nA logic with the clock stopped), 42.1 nA at slow_cold and 1000 nA at fast_hot, of which 878 nA is the routed logic's leakage at ff, 1.32 V and 70 C. The specification limits the supply current at typical only.

## Results

The whole IP is simulated in ngspice with the OTA and the DAC extracted from their layout (capacitance only) and the other blocks as schematics with estimated wire loads; the logic runs in Icarus through d_cosim, and its leakage comes from the routed netlist of the OpenROAD flow in kit cells, held in its done state. A figure marked "model" comes from the Python behavioural model, "RTL in Icarus" from the logic bench and "routed netlist" from the OpenROAD flow.

<!-- results -->

## Plots

![Response after calibration and at code 12](plots/datasheet_response.png)

Each corner's response at the code that its own search found (solid) beside its response at the nominal code 12 (dotted), from the calibration bench's `.ac` runs.

![Output noise density at code 12](plots/datasheet_noise_density.png)

![Code and tuned tail current during a search at typical](plots/datasheet_calibration.png)

The code trajectory shows each trial bit set and kept or cleared, and the tail current of an OTA copy, which follows the code.

![Replica ramp in each trial at fast_hot](plots/datasheet_trials.png)

In each trial the replica's output rises for 16 clocks, is flipped and falls for 16 more, and the trial bit is cleared when it has crossed the threshold by the last edge. After the calibration bench's 1 ms supply ramp the first trial runs like the later ones, so the replica is up after the 16 warm-up clocks.

![Search over mismatch](plots/datasheet_montecarlo.png)

Each point is one mismatch sample of the whole IP on transistors (doc/montecarlo.md): the code at which its replica's ramp meets the ladder's threshold, less the code that centres its edges. A centred replica puts it at +0.5 LSB. The comparator's own trip error is not in this figure; it is in the searched code, which doc/montecarlo.md lists beside it.

![Layout of hubal_ota](plots/hubal_ota_layout.png)

![Layout of hubal_dac](plots/hubal_dac_layout.png)

The plots are made by doc/plots/datasheet_plots.py from the noise, top and calibration benches of the same run and from the Monte Carlo run of doc/montecarlo.md, and by doc/plots/layout_png.py from the GDS files.
