* hubal_cal under d_cosim: one whole search against a behavioural replica and comparator

* supply and stimuli
vdd vdd 0 {vdd}
vclk clk_a 0 pulse(0 {vdd} 100u 1u 1u 121.07u 244.14u)
rclk clk_a clk_in 100k
vrstn rstn_a 0 pwl(0 {vdd} 20u {vdd} 21u 0 50u 0 51u {vdd})
ven en_a 0 pwl(0 0 300u 0 301u {vdd})

* analog to logic
* One threshold at half the supply: a bridge with a band between in_low and in_high gives x inside it,
* and the logic takes 0 to x and x to 1 as two edges.
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1n fall_delay=1n)
aclk [clk_in rstn_a en_a cmp_a] [clk rst_n cal_en cmp] to_logic

* logic
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hubal_cal.vvp"]
acal [cmp cal_en rst_n clk] [swp flp conn rst pd done code4 code3 code2 code1 code0] cal_logic

* logic to analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=1u t_fall=1u)
aout [code0 code1 code2 code3 code4 done pd rst conn flp swp]
+ [c0 c1 c2 c3 c4 done_a pd_a rst_a conn_a flp_a swp_a] to_analog

* Replica stand-in: each ramp charges cramp at a rate set by the code, and the
* threshold is crossed at the end of the ramp for code 19.5, so the search must end at 19.
.param ramp_time={16/4096}
.param unit_current={1n*0.5*vdd/(19.5*ramp_time)}
bcode codev 0 v = (v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4))/{vdd}
bramp 0 ramp i = (1 - v(rst_a)/{vdd})*{unit_current}*v(codev) - v(rst_a)/{vdd}*v(ramp)/10k
cramp ramp 0 1n
rleak ramp 0 1T
bcmp cmp_a 0 v = {vdd}*0.5*(1 + tanh((v(ramp) - 0.5*{vdd})/5m))*(1 - v(pd_a)/{vdd})

.control
set num_threads=1
save vdd done_a pd_a c0 c1 c2 c3 c4 swp_a
tran 10u 58m
meas tran t_pd_fall when v(pd_a)=0.6 fall=1
meas tran t_done when v(done_a)=0.6 rise=1
let search_clocks = (t_done - t_pd_fall)*4096
let code_final = (v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4))/v(vdd)
meas tran code_result find code_final at=57m
meas tran done_final find v(done_a) at=57m
meas tran pd_final find v(pd_a) at=57m
print search_clocks
rusage time
.endc
.end
