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
vo out 0 dc {vcm}

* the ladder that gives the replica its step, powered up
vlpd lpd 0 0
xlad lpd lt1 lt0 ltth vdd 0 hubal_ladder

* unity-gain buffer for offset and noise, on its own supply so that its current can be read
xbuf vnin vbuf vbuf pbias nbias ncas pcas vbdd 0 hubal_ota
vbdd vbdd 0 {vdd}
vnin vnin 0 dc {vcm} ac 1
cbuf vbuf 0 2p

* terminal admittances at balance: a third OTA with its inputs and output at vcm, its output driven
* first and then its + input
xin ainp ainn aout pbias nbias ncas pcas vdd 0 hubal_ota
vainp ainp 0 dc {vcm} ac 0
vainn ainn 0 dc {vcm}
vaout aout 0 dc {vcm} ac 1

.control
op
* Branch currents of the buffer from its terminals, as the drawn OTA has no device probes:
* pbias gives each tail 1/20 of the current in its diode MPB (eight stacks), the buffer's supply
* current less its output current (none at DC) is what its foot sinks, and the rest is the mirror's.
let mpb_pa = (abs(@n.xbias.xmpb1_1.nsg13_lv_pmos[ids]) + abs(@n.xbias.xmpb2_1.nsg13_lv_pmos[ids]) + abs(@n.xbias.xmpb3_1.nsg13_lv_pmos[ids]) + abs(@n.xbias.xmpb4_1.nsg13_lv_pmos[ids]) + abs(@n.xbias.xmpb5_1.nsg13_lv_pmos[ids]) + abs(@n.xbias.xmpb6_1.nsg13_lv_pmos[ids]) + abs(@n.xbias.xmpb7_1.nsg13_lv_pmos[ids]) + abs(@n.xbias.xmpb8_1.nsg13_lv_pmos[ids])) * 1e12
let tail_pa = mpb_pa / 20
let supply_pa = -i(vbdd) * 1e12
let sinks_pa = supply_pa
let sink_ratio = sinks_pa / (2 * tail_pa)
let mirror_ratio = (sinks_pa - tail_pa) / (2 * tail_pa)
let pbias_v = v(pbias)
let nbias_v = v(nbias)
let ncas_v = v(ncas)
let pcas_v = v(pcas)
print tail_pa supply_pa sink_ratio mirror_ratio
print pbias_v nbias_v ncas_v pcas_v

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
let dv_pos = v(lt1) - v(lt0)
let dv_neg = -dv_pos
set dv_pos = $&dv_pos
set dv_neg = $&dv_neg

* output conductance and capacitance at balance
ac lin 1 1 1
let gout_ps = abs(real(i(vaout))) * 1e12
let cout_ff = abs(imag(i(vaout))) / (2 * pi) * 1e15
print gout_ps cout_ff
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

* The replica's step against the fold's clip. The sweep's ends, 150 mV out, are well past the clip,
* where one cascode branch has run dry and the output current stops at about 2S - T.
let dv_mv = 1e3 * $dv_pos
meas tran step_pos find iout when vdiff=$dv_pos
meas tran step_neg find iout when vdiff=$dv_neg
meas tran clip_neg find iout at=1m
meas tran clip_pos find iout at=0.599
let step_pos_pa = 1e12 * (step_pos - iout_zero)
let step_neg_pa = 1e12 * (iout_zero - step_neg)
let clip_pos_pa = 1e12 * (clip_pos - iout_zero)
let clip_neg_pa = 1e12 * (iout_zero - clip_neg)
let clip_pos_ratio = step_pos_pa / clip_pos_pa
let clip_neg_ratio = step_neg_pa / clip_neg_pa
let step_clip_pct = 100 * ((clip_pos_ratio gt clip_neg_ratio) * clip_pos_ratio + (clip_pos_ratio le clip_neg_ratio) * clip_neg_ratio)
let step_lin = (step_pos_pa + step_neg_pa) / (2 * gm_ns * dv_mv)
print dv_mv step_pos_pa step_neg_pa clip_pos_pa clip_neg_pa step_clip_pct step_lin

noise v(vbuf) vnin dec 20 0.1 1k
setplot noise1
* point 40 of 20 a decade from 0.1 Hz is 10 Hz
let noise_nv = inoise_spectrum[40] * 1e9
let noise_hz = frequency[40]
print noise_nv noise_hz

* At 10 Hz, in the filter's band: the transconductance's lag as a delay, and each input's admittance,
* split into a part between the two inputs and a part from each input to vcm
* (gate current and gate capacitance, much of it through the tail node).
alter @vaout[acmag]=0
alter @vainp[acmag]=1
ac lin 1 10 10
let w10 = 2 * pi * 10
let ytrans = i(vaout)
let ypp = -i(vainp)
let ynp = -i(vainn)
let gm10_ns = real(ytrans) * 1e9
let gm_delay_us = -imag(ytrans) / real(ytrans) / w10 * 1e6
let gin_ps = -real(ynp) * 1e12
let cin_ff = -imag(ynp) / w10 * 1e15
let gcm_ps = real(ypp + ynp) * 1e12
let ccm_ff = imag(ypp + ynp) / w10 * 1e15
print gm10_ns gm_delay_us gin_ps cin_ff gcm_ps ccm_ff
.endc
.end
