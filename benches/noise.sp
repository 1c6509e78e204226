* hubal_top: output noise 0.5 to 50 Hz at the nominal code, over the passband peak gain
.include $ROOT/benches/common/static.inc

.control
ac dec 40 0.5 50
let gain = mag(v(vout))
meas ac peak_gain max gain
set peak = $&peak_gain
noise v(vout) vsig dec 40 0.5 50
setplot noise2
let noise_uvrms = onoise_total / $peak * 1e6
let input_noise_uvrms = inoise_total * 1e6
print noise_uvrms input_noise_uvrms
.endc
.end
