* hubal_ladder: tap levels, step, threshold and supply current

* powered up
vdd vdd 0 {vdd}
vpd pd 0 0
xon pd t1 t0 tth vdd 0 hubal_ladder

* powered down
vddoff vddoff 0 {vdd}
vpdoff pdoff 0 {vdd}
xoff pdoff o1 o0 oth vddoff 0 hubal_ladder

.control
op
let t1_v = v(t1)
let t0_v = v(t0)
let tth_v = v(tth)
let dv_mv = 1e3 * (v(t1) - v(t0))
let vth_mv = 1e3 * (v(t0) - v(tth))
let ratio = vth_mv / dv_mv
let dv_ratio = (v(t1) - v(t0)) / v(vdd)
let vth_ratio = (v(t0) - v(tth)) / v(vdd)
let t0_ratio = v(t0) / v(vdd)
let ion_ua = -1e6 * i(vdd)
let ioff_pa = -1e12 * i(vddoff)
let off_t0_v = v(o0)
print t1_v t0_v tth_v dv_mv vth_mv ratio dv_ratio vth_ratio t0_ratio ion_ua ioff_pa off_t0_v
.endc
.end
