* hubal_ota: transconductance, output conductance, offset, noise and linear range

* bias from the DAC at code 12 and the bias block, as in the filter
vdd vdd 0 {vdd}
iref vdd iref 10n
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 {vdd}
vd3 d3 0 {vdd}
vd4 d4 0 0
vd0n d0n 0 {vdd}
vd1n d1n 0 {vdd}
vd2n d2n 0 0
vd3n d3n 0 0
vd4n d4n 0 {vdd}
xdac d0 d1 d2 d3 d4 d0n d1n d2n d3n d4n pref itune vdd 0 hubal_dac
xbias iref itune pref pbias nbias ncas pcas vdd 0 hubal_bias

* transconductance stage, output held at vcm, input ramped slowly
xdut inp inn out pbias nbias ncas pcas vdd 0 hubal_ota
vinn inn 0 {vcm}
vin inp 0 pwl(0 {vcm-0.15} 0.6 {vcm+0.15})
vo out 0 dc {vcm} ac 1

* unity-gain buffer for offset and noise
xbuf vnin vbuf vbuf pbias nbias ncas pcas vdd 0 hubal_ota
vnin vnin 0 dc {vcm} ac 1
cbuf vbuf 0 2p

.control
op
* branch currents of the buffer
let tail_pa = abs(@n.xbuf.xmt_5.nsg13_lv_pmos[ids]) * 1e12
let side1_pa = abs(@n.xbuf.xm1_1.nsg13_lv_pmos[ids]) * 1e12
let side2_pa = abs(@n.xbuf.xm2_1.nsg13_lv_pmos[ids]) * 1e12
let sink1_pa = abs(@n.xbuf.xms1_1.nsg13_lv_nmos[ids]) * 1e12
let sink2_pa = abs(@n.xbuf.xms2_1.nsg13_lv_nmos[ids]) * 1e12
let foot_pa = abs(@n.xbuf.xmsl_32.nsg13_lv_nmos[ids]) * 1e12
let cascode1_pa = abs(@n.xbuf.xmc1.nsg13_lv_nmos[ids]) * 1e12
let cascode2_pa = abs(@n.xbuf.xmc2.nsg13_lv_nmos[ids]) * 1e12
let mirror1_pa = abs(@n.xbuf.xmm1_1.nsg13_lv_pmos[ids]) * 1e12
let mirror2_pa = abs(@n.xbuf.xmm2_1.nsg13_lv_pmos[ids]) * 1e12
print tail_pa side1_pa side2_pa sink1_pa sink2_pa foot_pa cascode1_pa cascode2_pa mirror1_pa mirror2_pa
let sink_ratio = (sink1_pa + sink2_pa) / (2 * tail_pa)
let mirror_ratio = (mirror1_pa + mirror2_pa) / (2 * tail_pa)
let nbias_v = v(nbias)
let sl_v = v(xbuf.sl)
let a1_v = v(xbuf.a1)
let ncas_v = v(ncas)
let pcas_v = v(pcas)
let e1_v = v(xbuf.e1)
let b1_v = v(xbuf.b1)
let ts_v = v(xbuf.ts)
print sink_ratio mirror_ratio nbias_v sl_v a1_v ncas_v pcas_v e1_v b1_v ts_v

* The operating point must carry iref in its diode and keep the fold's ratios.
* A false one (a failed .op falls back to a short transient) stops the run, so none of its figures is judged.
* drain segment of each of the reference diode's four stacks
let iref_diode_ratio = (abs(@n.xbias.xmr1_1.nsg13_lv_nmos[ids]) + abs(@n.xbias.xmr2_1.nsg13_lv_nmos[ids]) + abs(@n.xbias.xmr3_1.nsg13_lv_nmos[ids]) + abs(@n.xbias.xmr4_1.nsg13_lv_nmos[ids])) / 10n
print iref_diode_ratio
let op_good = (iref_diode_ratio gt 0.9) * (iref_diode_ratio lt 1.02) * (sink_ratio gt 0.55) * (sink_ratio lt 0.9) * (mirror_ratio gt 0.05) * (mirror_ratio lt 0.4)
print op_good
if op_good lt 1
  echo "Error: false operating point"
  quit 1
end
let offset_mv = (v(vbuf) - v(vnin)) * 1e3
print offset_mv

ac lin 1 1 1
let gout_ps = abs(real(i(vo))) * 1e12
print gout_ps
set gout = $&gout_ps

tran 0.5m 0.6
let iout = i(vo)
let gm = deriv(iout) / deriv(v(inp))
meas tran gm_zero find gm at=0.3
let gm_ns = gm_zero * 1e9
print gm_ns
* offset with the output held, free of the buffer's own input gate current
meas tran iout_zero find iout at=0.3
let offset_held_mv = 1e3 * iout_zero / gm_zero
print offset_held_mv
let gain_db = 20 * log10(gm_zero / ($gout * 1e-12))
print gain_db
let gm_half = gm_zero / 2
meas tran lin_low when gm=gm_half cross=1
meas tran lin_high when gm=gm_half cross=last
let lin_mv = 1e3 * 0.5 * min(lin_high - 0.3, 0.3 - lin_low)
print lin_mv
let vdiff = v(inp) - v(inn)
wrdata ota_sweep.txt vdiff iout gm

noise v(vbuf) vnin dec 20 0.1 1k
setplot noise1
* point 40 of 20 a decade from 0.1 Hz is 10 Hz
let noise_nv = inoise_spectrum[40] * 1e9
let noise_hz = frequency[40]
print noise_nv noise_hz
.endc
.end
