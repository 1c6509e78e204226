* hubal_cal as routed, in kit cells: supply current in the done state, clock stopped and running

.include $ROOT/build/flow/hubal_cal_routed.spice

vdd vdd 0 {vdd}
xcal clk rst_n cal_en cmp code0 code1 code2 code3 code4 done pd rst conn flp swp vdd 0 hubal_cal

* each output drives a kit buffer and its wire in hubal_top
cl0 code0 0 5f
cl1 code1 0 5f
cl2 code2 0 5f
cl3 code3 0 5f
cl4 code4 0 5f
cld done 0 5f
clp pd 0 5f
clr rst 0 5f
clc conn 0 5f
clf flp 0 5f
cls swp 0 5f

* inputs as after a search, clock stopped low until two 1 MHz periods with 100 ns edges from 20 us
* The clock's charge per period is taken at 1 MHz to keep the run short and scaled to 4.096 kHz.
vclk clk_a 0 pulse(0 {vdd} 20u 100n 100n 0.4u 1u 2)
rclk clk_a clk 1k
vrstn rst_n 0 {vdd}
ven cal_en 0 {vdd}
vcmp cmp 0 0

* done-state flip-flops

.control
set num_threads=1
save vdd#branch vdd done pd code0 code1 code2 code3 code4
* The operating point is solved with every flip-flop's nodes held at their done state (.ic without uic),
* which keeps the state at ff 70 C where a start from zero nodes flipped a latch in the first step.
* Kit cells need steps near 1e-19 s at their edges, and the smallest step is 1e-11 of the largest.
* The routed netlist's clock tree gives sharp edges, and at a largest step of 5 or 10 ns its flops' first
* clock edges failed to converge (slow_cold), so the largest step is 2 ns.
tran 10n 22.5u 0 2n

meas tran idd_stopped avg vdd#branch from=10u to=20u
let idd_na = -idd_stopped * 1e9
meas tran done_final find v(done) at=20u
meas tran pd_final find v(pd) at=20u
meas tran bit0 find v(code0) at=20u
meas tran bit1 find v(code1) at=20u
meas tran bit2 find v(code2) at=20u
meas tran bit3 find v(code3) at=20u
meas tran bit4 find v(code4) at=20u
meas tran vdd_level find v(vdd) at=20u
let code_final = (bit0 + 2*bit1 + 4*bit2 + 8*bit3 + 16*bit4) / vdd_level
let done_level = done_final / vdd_level
let pd_level = pd_final / vdd_level
print idd_na code_final done_level pd_level

meas tran charge integ vdd#branch from=21u to=22u
let idd_clocked_na = idd_na - (charge - idd_stopped * 1u) * 4096 * 1e9
print idd_clocked_na
rusage time
.endc
.end
