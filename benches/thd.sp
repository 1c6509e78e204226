* hubal_top: distortion of a 20 mVpp differential 10 Hz tone with the calibrated code held
.include $ROOT/benches/common/calibrate.inc

* 20 mVpp differential at 10 Hz through 100 kohm on each input
vp1 p1 vcm sin(0 5m 10)
vn1 n1 vcm sin(0 -5m 10)
rinp p1 vinp 100k
rinn n1 vinn 100k

.control
save vout done c0 c1 c2 c3 c4 vdd
tran 10u 1.0 0 10u
meas tran bit0 find v(c0) at=0.5
meas tran bit1 find v(c1) at=0.5
meas tran bit2 find v(c2) at=0.5
meas tran bit3 find v(c3) at=0.5
meas tran bit4 find v(c4) at=0.5
meas tran vdd_end find v(vdd) at=0.5
let code_cal = (bit0 + 2*bit1 + 4*bit2 + 8*bit3 + 16*bit4) / vdd_end
print code_cal
linearize vout
wrdata thd_vout.txt vout
rusage time
.endc
.end
