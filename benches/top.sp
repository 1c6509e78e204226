* hubal_top: start-up, calibration and selectivity of the whole IP, logic co-simulated, run by benches/top.py
.include $ROOT/benches/common/calibrate.inc

* 1, 10 and 60 Hz at 6 mVpp differential each, through 100 kohm on each input
vp1 p1 vcm sin(0 1.5m 1)
vp2 p2 p1 sin(0 1.5m 10)
vp3 p3 p2 sin(0 1.5m 60)
vn1 n1 vcm sin(0 -1.5m 1)
vn2 n2 n1 sin(0 -1.5m 10)
vn3 n3 n2 sin(0 -1.5m 60)
rinp p3 vinp 100k
rinn n3 vinn 100k

.control
save vout vdd#branch c0 c1 c2 c3 c4 done vdd
tran 10u 1.6 0 10u
meas tran t_done when v(done)=0.6 rise=1
let time_ms = (t_done - 2m) * 1e3
print time_ms
meas tran bit0 find v(c0) at=0.5
meas tran bit1 find v(c1) at=0.5
meas tran bit2 find v(c2) at=0.5
meas tran bit3 find v(c3) at=0.5
meas tran bit4 find v(c4) at=0.5
meas tran vdd_end find v(vdd) at=0.5
let code_cal = (bit0 + 2*bit1 + 4*bit2 + 8*bit3 + 16*bit4) / vdd_end
print code_cal
meas tran idd_analog avg vdd#branch from=0.6 to=1.6
let idd_analog_na = -idd_analog * 1e9
print idd_analog_na
linearize vout
wrdata top_vout.txt vout
rusage time
.endc
.end
