* hubal_ota: transconductance, output conductance, offset, noise and linear range

* bias fixture, replaced by hubal_bias once that block is in
vdd vdd 0 {vdd}
itail pbias 0 88p
xrt1 pbias pbias rt1 vdd sg13_lv_pmos w=2.2u l=10u
xrt2 rt1 pbias rt2 vdd sg13_lv_pmos w=2.2u l=10u
xrt3 rt2 pbias rt3 vdd sg13_lv_pmos w=2.2u l=10u
xrt4 rt3 pbias rt4 vdd sg13_lv_pmos w=2.2u l=10u
xrt5 rt4 pbias vdd vdd sg13_lv_pmos w=2.2u l=10u
isink vdd xs 66p
xrs1 xs nbias rs1 0 sg13_lv_nmos w=0.3u l=10u
xrs2 rs1 nbias rs2 0 sg13_lv_nmos w=0.3u l=10u
xrs3 rs2 nbias rs3 0 sg13_lv_nmos w=0.3u l=10u
xrs4 rs3 nbias rs4 0 sg13_lv_nmos w=0.3u l=10u
xrs5 rs4 nbias rs5 0 sg13_lv_nmos w=0.3u l=10u
xrs6 rs5 nbias rs6 0 sg13_lv_nmos w=0.3u l=10u
xrs7 rs6 nbias rs7 0 sg13_lv_nmos w=0.3u l=10u
xrs8 rs7 nbias 0 0 sg13_lv_nmos w=0.3u l=10u
* the replica sink loop is a smooth behavioural gain here because no NMOS diode works at 66 pA
bnb nbias 0 v = 0.3 + 0.35 * tanh(15 * (v(xs) - 0.27))
inc vdd ncas 100p
xnc ncas 0 0 vdd sg13_lv_pmos w=1u l=10u
* pcas from a diode-connected copy of the output mirror and its cascode
xpm1 pm1 pd1 vdd vdd sg13_lv_pmos w=0.4u l=10u
xpm2 pm2 pd1 pm1 vdd sg13_lv_pmos w=0.4u l=10u
xpm3 pm3 pd1 pm2 vdd sg13_lv_pmos w=0.4u l=10u
xpm4 pm4 pd1 pm3 vdd sg13_lv_pmos w=0.4u l=10u
xpm5 pm5 pd1 pm4 vdd sg13_lv_pmos w=0.4u l=10u
xpm6 pm6 pd1 pm5 vdd sg13_lv_pmos w=0.4u l=10u
xpm7 pm7 pd1 pm6 vdd sg13_lv_pmos w=0.4u l=10u
xpm8 pd1 pd1 pm7 vdd sg13_lv_pmos w=0.4u l=10u
xpc pcas pcas pd1 vdd sg13_lv_pmos w=0.5u l=5u
ipc pcas 0 22p
* gate load of the bias lines in the filter
cpb pbias vdd 2p
cnb nbias 0 2p
cnc ncas 0 1p
cpc pcas vdd 1p
cxs xs 0 0.2p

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
