# Hubal

Hubal is a self-tuning alpha-band (8 to 12 Hz) OTA-C bandpass filter for one channel of a multichannel EEG front end, in IHP SG13G2 (sg13_lv devices, cap_cmim and rhigh) at 1.08 to 1.32 V and 0 to 70 C. A start-up calibration trims the shared OTA bias with a 5-bit current DAC until a replica integrator matches a fixed number of clock periods, so that both band edges land within 10% of 8 and 12 Hz. Every OTA works in weak inversion at tens of picoamps a branch, which lets nanosiemens of transconductance set hertz corners with capacitors of 50 pF or less.

## Block diagram

```
 vinp ─┐  highpass 8 Hz (G1 to G4, CA, CB)          lowpass 12 Hz (G5, G6, G7 paired, C3, C4)
 vinn ─┴─[G1]─► H ◄─[G2: +B, −H]                  H ─[G5: +H, −vout]─► P ─[G6: +P, −vcm]─► vout (2 pF)
     vcm,H ─[G3: +vcm, −H]─► A                     P ─[G7: +vcm, −P]─► P
       A,H ─[G4: +A, −H]──► B ─► G2(+)
 iref ─► hubal_bias (pref) ─► hubal_dac ─► itune ─► hubal_bias ─► pbias, nbias, ncas, pcas of every OTA
 clk, rst_n, cal_en ─► hubal_cal (SAR) ◄─ kit buffer ◄─ hubal_comparator ◄─ hubal_replica (4 OTAs, CR) ◄─ hubal_ladder
                          └─► code[4:0] ─► kit buffers ─► DAC     rst, conn, flp, swp, pd ─► hubal_switches
```

## Results

RESULTS_TABLE

## Use

The main job, the whole IP from a supply ramp through calibration to its selectivity and supply current at the typical corner:

```
make netlist rtl && signoff sim signoff/hubal.toml top --corner typical
```

The tests, which build everything from source, run `signoff run` on every configuration in signoff/ and then the project's own tests:

```
make test
```

signoff is a tool that the project needs (it is installed on the build machine, see `signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

The other tools are those of the machine image: ngspice 45, xschem, Icarus Verilog, Yosys and the IHP SG13G2 kit under PDK_ROOT. `.ci/run` installs the Python packages that the benches import (numpy, pytest) and checks that the tools are present.

## Files

| Path | Contents |
|---|---|
| cells/ | leaf cells: NAME.cir device lists with the reason for each size, and the xschem schematics NAME.sch that tools/schgen.py types out from them |
| spice/ | hand-written levels: hubal_filter, hubal_replica, hubal_top |
| rtl/ | hubal_cal.sv (SAR controller), its d_cosim wrapper, the Yosys script and rtl/build.sh |
| benches/ | ngspice decks, the command benches (top, calibration, stability, mismatch) and the measurement code |
| signoff/ | hubal.toml, the locked hubal.limits.toml and the pending list |
| doc/ | design notes, the review table, failure notes and plots |
| tests/ | tests of the measurement code |

## Ports

| Port | Dir | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vinp, vinn | in | differential EEG input around vcm, from the preamplifier through 100 kohm each |
| vcm | in | mid-supply common-mode voltage |
| iref | in | 10 nA sunk into the IP |
| clk | in | 4.096 kHz; it may stop once done is high |
| rst_n | in | asynchronous reset, active low; sets code 12 with done low |
| cal_en | in | a rising edge starts a search, a falling edge during a search aborts it |
| vout | out | filtered signal around vcm, drives 2 pF |
| code[4:0] | out | tuning code |
| done | out | calibration finished and code valid; falls when a new search starts |

The transconductance of a weak-inversion OTA at a fixed current falls as 1/UT, so the edges drift by about -0.3%/K after calibration. A new rising edge on cal_en is needed after the die temperature has moved by more than 15 C from the temperature of the last calibration.
