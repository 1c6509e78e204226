* hubal_bias: OTA bias currents and voltages, ratio over codes, settling after a code step

* supplies and reference
vdd vdd 0 {vdd}
vbias biasvdd 0 {vdd}
iref vdd iref 10n

* DAC into the bias block
xdac d0 d1 d2 d3 d4 d0n d1n d2n d3n d4n pref iout vdd 0 hubal_dac
vtune iout itune 0
xbias iref itune pref pbias nbias ncas pcas biasvdd 0 hubal_bias

* code 0 until 2 ms, 31 until 4 ms, 12 until 6 ms, then 13, with 1 ns edges
vd0 d0 0 pwl(0 0 2m 0 2.000001m {vdd} 4m {vdd} 4.000001m 0 6m 0 6.000001m {vdd})
vd1 d1 0 pwl(0 0 2m 0 2.000001m {vdd} 4m {vdd} 4.000001m 0)
vd2 d2 0 pwl(0 0 2m 0 2.000001m {vdd})
vd3 d3 0 pwl(0 0 2m 0 2.000001m {vdd})
vd4 d4 0 pwl(0 0 2m 0 2.000001m {vdd} 4m {vdd} 4.000001m 0)
vd0n d0n 0 pwl(0 {vdd} 2m {vdd} 2.000001m 0 4m 0 4.000001m {vdd} 6m {vdd} 6.000001m 0)
vd1n d1n 0 pwl(0 {vdd} 2m {vdd} 2.000001m 0 4m 0 4.000001m {vdd})
vd2n d2n 0 pwl(0 {vdd} 2m {vdd} 2.000001m 0)
vd3n d3n 0 pwl(0 {vdd} 2m {vdd} 2.000001m 0)
vd4n d4n 0 pwl(0 {vdd} 2m {vdd} 2.000001m 0 4m 0 4.000001m {vdd})

* one OTA, output held at vcm
xo cm cm out pbias nbias ncas pcas vdd ssota hubal_ota
vcm cm 0 {vcm}
vo out cm 0
vsink ssota 0 0

* The tail sits inside the OTA, so a copy of it reads the current, drain held at the OTA's ts.
* The copy draws no mismatch, so that mismatch samples of this bench give the spread that the
* shared chain puts on every tail at once.
xt1 tprobe pbias t1 vdd sg13_lv_pmos w=2.2u l=10u mm_ok=0
xt2 t1 pbias t2 vdd sg13_lv_pmos w=2.2u l=10u mm_ok=0
xt3 t2 pbias t3 vdd sg13_lv_pmos w=2.2u l=10u mm_ok=0
xt4 t3 pbias t4 vdd sg13_lv_pmos w=2.2u l=10u mm_ok=0
xt5 t4 pbias vdd vdd sg13_lv_pmos w=2.2u l=10u mm_ok=0
etail tprobe 0 xo.ts 0 1

* gate loads of the other 17 OTAs
* Their gate current matters as much as their capacitance, because PMOS gates on pbias leak about 20 fA/um2.
xlt vdd pbias vdd vdd sg13_lv_pmos w=2.2u l=10u m=80
xls 0 nbias 0 0 sg13_lv_nmos w=0.4u l=10u m=238
xlf 0 nbias 0 0 sg13_lv_nmos w=1u l=0.13u m=544
vlc lc 0 0.3
xlc lc ncas lc 0 sg13_lv_nmos w=0.5u l=5u m=34
vlp lp 0 {vdd - 0.1}
xlp lp pcas lp vdd sg13_lv_pmos w=0.5u l=5u m=34

.control
save i(etail) i(vsink) i(vtune) i(vbias) v(nbias) v(ncas) v(pcas) v(pbias) v(xo.a1) v(xo.e1) v(xo.e2) v(xo.b1)
tran 2u 8m

let tail = i(etail)
let sink = abs(i(vsink)) / 2
let tune = i(vtune)
let ibias = -i(vbias)

* ratio at codes 0, 31 and 12
meas tran tail0 avg tail from=1.9m to=2m
meas tran tune0 avg tune from=1.9m to=2m
meas tran sink0 avg sink from=1.9m to=2m
meas tran tail31 avg tail from=3.9m to=4m
meas tran tune31 avg tune from=3.9m to=4m
meas tran sink31 avg sink from=3.9m to=4m
meas tran tail12 avg tail from=5.9m to=6m
meas tran tune12 avg tune from=5.9m to=6m
meas tran sink12 avg sink from=5.9m to=6m
let divide0 = 160 * tail0 / tune0
let divide12 = 160 * tail12 / tune12
let divide31 = 160 * tail31 / tune31
let sink_ratio0 = sink0 / tail0
let sink_ratio12 = sink12 / tail12
let sink_ratio31 = sink31 / tail31
let divide_drift_pct = 100 * (divide31 - divide0) / divide12
print divide0 divide12 divide31 divide_drift_pct sink_ratio0 sink_ratio12 sink_ratio31

* reference check
* A false operating point leaves the reference mirror off or the DAC units unequal, so the unit
* current from the 40 base units must be near 0.27 nA and agree with the step from code 0 to 31.
let unit_pa = 1e12 * tune0 / 40
let step_pa = 1e12 * (tune31 - tune0) / 31
let ref_ok = (unit_pa gt 200) * (unit_pa lt 350) * (abs(step_pa / unit_pa - 1) lt 0.1)
print unit_pa step_pa ref_ok

* operating point at code 12
let tail_pa = tail12 * 1e12
let sink_pa = sink12 * 1e12
let itune_na = tune12 * 1e9
meas tran nbias_v avg v(nbias) from=5.9m to=6m
meas tran ncas_v avg v(ncas) from=5.9m to=6m
meas tran pcas_v avg v(pcas) from=5.9m to=6m
meas tran pbias_v avg v(pbias) from=5.9m to=6m
meas tran a1_v avg v(xo.a1) from=5.9m to=6m
meas tran e1_v avg v(xo.e1) from=5.9m to=6m
meas tran e2_v avg v(xo.e2) from=5.9m to=6m
meas tran b1_v avg v(xo.b1) from=5.9m to=6m
meas tran ibias12 avg ibias from=5.9m to=6m
let idd_na = ibias12 * 1e9
print tail_pa sink_pa itune_na idd_na

* settling, 1 ms after the step from code 12 to 13
meas tran tail_1ms find tail at=7m
meas tran tail_end avg tail from=7.9m to=8m
meas tran sink_1ms find sink at=7m
meas tran sink_end avg sink from=7.9m to=8m
let tail_left_pct = 100 * abs(tail_end - tail_1ms) / abs(tail_end - tail12)
let sink_left_pct = 100 * abs(sink_end - sink_1ms) / abs(sink_end - sink12)
print tail_left_pct sink_left_pct
.endc
.end
