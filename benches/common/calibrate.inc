* hubal_top with its supply ramp, reference, clock and co-simulated calibration logic
.include $ROOT/spice/hubal_filter.sp
.include $ROOT/spice/hubal_replica.sp
.include $ROOT/spice/hubal_top.sp

* supply ramp, reference current and common mode
vdd vdd 0 pwl(0 0 1m {vdd})
iref vdd iref pwl(0 0 1m 10n)
* pin and wire capacitance of the reference input
ciref iref 0 1p
vcmsrc vcmsrc 0 pwl(0 0 1m {vcm})
rcm vcmsrc vcm 1k

* clock, reset and enable through their own source resistance; the clock stops after done at about 57 ms
* 241 periods from 1.1 ms, so the source sets no more breakpoints after 60 ms
vclk clk_a 0 pulse(0 {vdd} 1.1m 1u 1u 121.07u 244.140625u 241)
rclk clk_a clk_pin 100k
* Steps stay under 10 us while the clock runs. Note that the transient benches also need a maximum
* step of 10 us: ngspice's smallest step is 1e-11 of the maximum, and with 20 us the search stopped
* with "timestep too small" at the comparator's decisions and during the warm-up.
vpace pace 0 pulse(0 1 0 10u 10u 0 20u 3100)
rpace pace 0 1meg
vrstn rstn_a 0 pwl(0 0 1.5m 0 1.501m {vdd})
rrstn rstn_a rstn_pin 100k
ven en_a 0 pwl(0 0 2m 0 2.001m {vdd})
ren en_a en_pin 100k

* IP with its output load
xtop vinp vinn vcm vout iref c0 c1 c2 c3 c4 pd rst conn flp swp cmp vdd 0 hubal_top
cload vout 0 2p

* calibration logic in Icarus
* One threshold at half the supply: a bridge with a band between in_low and in_high gives x inside it,
* and the logic takes 0 to x and x to 1 as two edges.
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1n fall_delay=1n)
aclk [clk_pin rstn_pin en_pin cmp] [clk rst_n cal_en cmpd] to_logic
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hubal_cal.vvp"]
acal [cmpd cal_en rst_n clk] [swpd flpd connd rstd pdd doned code4 code3 code2 code1 code0] cal_logic
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=1u t_fall=1u)
aout [code0 code1 code2 code3 code4 doned pdd rstd connd flpd swpd] [c0 c1 c2 c3 c4 done pd rst conn flp swp] to_analog
