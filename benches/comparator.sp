* hubal_comparator: offset, delay, trip error, input leakage and capacitance, supply current and pd clamp

* abstol stays at the header's 1e-13. With 1e-14 the floating nodes of the pd instance cut nearly every
* step and the run did not finish, so leakage figures below about 0.1 pA are not resolved.

* bias from the DAC at code 12 and the bias block, as in the IP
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
vinp inp 0 {vcm - 0.15}

* Each comparator puts an NMOS gate on the reference diode, so every other instance gets its own copy of
* the bias block on its own 10 nA. Only the reference diode matters to the comparator.
.subckt reference iref vdd
ir vdd iref 10n
it vdd itune 14n
xbias iref itune pref pbias nbias ncas pcas vdd 0 hubal_bias
.ends

* slow ramp down then up across inp
vramp inn 0 pwl(0 {vcm - 0.13} 2m {vcm - 0.17} 4m {vcm - 0.13})
vdda vdda 0 {vdd}
xramp inp inn 0 iref out vdda 0 hubal_comparator
cout out 0 5f

* the replica's ramp, 150 mV in 16 clock periods, through the threshold at 2 ms
vstep instep 0 pwl(0 {vcm - 0.13} 1m {vcm - 0.13} 3m {vcm - 0.13 - 0.0768})
xrstep refstep vdd reference
xstep inp instep 0 refstep outstep vdd 0 hubal_comparator
xbstep cmpstep outstep vdd 0 sg13g2_buf_1

* static input leakage and capacitance on either side of the decision
vfar infar 0 dc {vcm} ac 1
xrfar reffar vdd reference
xfar inp infar 0 reffar outfar vdd 0 hubal_comparator
vhigh inhigh 0 dc {vcm - 0.1} ac 1
xrhigh refhigh vdd reference
xhigh inp inhigh 0 refhigh outhigh vdd 0 hubal_comparator
vlow inlow 0 dc {vcm - 0.2} ac 1
xrlow reflow vdd reference
xlow inp inlow 0 reflow outlow vdd 0 hubal_comparator

* powered down
vddoff vddoff 0 {vdd}
vpd pdoff 0 {vdd}
xroff refoff vdd reference
xoff inp inp pdoff refoff outoff vddoff 0 hubal_comparator

.control
tran 2u 4m
let half = v(vdd) / 2
meas tran trip_down find v(inn) when v(out)=half rise=1
meas tran trip_up find v(inn) when v(out)=half fall=1
let offset_mv = 1e3 * ((trip_down + trip_up) / 2 - v(inp)[0])
let hysteresis_mv = 1e3 * (trip_up - trip_down)
meas tran t_cross when v(outstep)=half rise=1
meas tran t_ramp when v(instep)=v(inp) fall=1
let delay_us = 1e6 * (t_cross - t_ramp)
let delay_mv = delay_us * 0.0384
* ramp past the threshold when the decision leaves the kit buffer
meas tran t_logic when v(cmpstep)=half rise=1
meas tran v_logic find v(instep) at=t_logic
let trip_mv = 1e3 * (v(inp)[0] - v_logic)
meas tran i_on find i(vdda) at=0.5m
let ion_na = -1e9 * i_on
meas tran i_off find i(vddoff) at=3.9m
let ioff_pa = -1e12 * i_off
meas tran clamp_v find v(outoff) at=3.9m
meas tran i_high find i(vhigh) at=3.9m
meas tran i_low find i(vlow) at=3.9m
meas tran i_far find i(vfar) at=3.9m
let ileak_far_pa = -1e12 * i_far
let ileak_high_pa = -1e12 * i_high
let ileak_low_pa = -1e12 * i_low
meas tran out_high find v(outlow) at=3.9m
meas tran out_low find v(outhigh) at=3.9m
print offset_mv hysteresis_mv delay_us delay_mv trip_mv ion_na ioff_pa clamp_v ileak_far_pa ileak_high_pa ileak_low_pa out_high out_low

* capacitance on inn at the three static points
ac lin 1 1k 1k
let w1k = 2 * pi * 1e3
let cin_far_ff = -imag(i(vfar)) / w1k * 1e15
let cin_high_ff = -imag(i(vhigh)) / w1k * 1e15
let cin_low_ff = -imag(i(vlow)) / w1k * 1e15
* the ramp spends its halves between t0 and 50 mV above the threshold
let cin_ff = (cin_far_ff + cin_high_ff) / 2
print cin_far_ff cin_high_ff cin_low_ff cin_ff
.endc
.end
