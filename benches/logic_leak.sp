* hubal_cal in kit cells: supply current with the clock stopped after a reset

.include $ROOT/build/rtl/hubal_cal_cells.spice

vdd vdd 0 {vdd}
xcal clk rst_n cal_en cmp code0 code1 code2 code3 code4 done pd rst conn flp swp vdd 0 hubal_cal

* static inputs after one reset pulse
vclk clk 0 0
vrstn rst_n 0 pwl(0 0 5u 0 6u {vdd})
ven cal_en 0 0
vcmp cmp 0 0

.control
set num_threads=1
save vdd#branch pd code2 code3
tran 100n 60u
meas tran idd_avg avg vdd#branch from=40u to=60u
let idd_na = -idd_avg*1e9
print idd_na
meas tran pd_final find v(pd) at=60u
meas tran code2_final find v(code2) at=60u
meas tran code3_final find v(code3) at=60u
rusage time
.endc
.end
