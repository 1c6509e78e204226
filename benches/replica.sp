* hubal_replica: one trial of the search at code 12, the ramp at the decision
.include $ROOT/spice/hubal_replica.sp

* bias from the DAC at code 12 and the bias block, with the IP's wire loads on the long nets
* Supply and reference ramp up from zero as in the calibration bench, because at slow_cold the operating
* point of the whole path failed and fell back to a transient one with the bias off its state.
vdd vdd 0 pwl(0 0 1m {vdd})
iref vdd iref pwl(0 0 1m 10n)
* pin and wire capacitance of the reference input, without which the step stalls at iref
ciref iref 0 1p
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 pwl(0 0 1m {vdd})
vd3 d3 0 pwl(0 0 1m {vdd})
vd4 d4 0 0
vd0n d0n 0 pwl(0 0 1m {vdd})
vd1n d1n 0 pwl(0 0 1m {vdd})
vd2n d2n 0 0
vd3n d3n 0 0
vd4n d4n 0 pwl(0 0 1m {vdd})
xdac d0 d1 d2 d3 d4 d0n d1n d2n d3n d4n pref itune vdd 0 hubal_dac
xbias iref itune pref pbias nbias ncas pcas vdd 0 hubal_bias
xwpb pbias 0 cparasitic c=300f
xwnb nbias 0 cparasitic c=300f
xwnc ncas 0 cparasitic c=300f
xwpc pcas 0 cparasitic c=300f
xwpr pref 0 cparasitic c=100f
xwit itune 0 cparasitic c=50f

* copy of an OTA tail on pbias, drain held 0.35 V below vdd, as in the calibration bench
xtc1 tcopy pbias tc1 vdd sg13_lv_pmos w=2.2u l=10u
xtc2 tc1 pbias tc2 vdd sg13_lv_pmos w=2.2u l=10u
xtc3 tc2 pbias tc3 vdd sg13_lv_pmos w=2.2u l=10u
xtc4 tc3 pbias tc4 vdd sg13_lv_pmos w=2.2u l=10u
xtc5 tc4 pbias vdd vdd sg13_lv_pmos w=2.2u l=10u
vtail vdd tcopy 0.35

* The logic's registered outputs, as hubal_cal drives them for one trial after 4 ms of warm-up with swp
* high: reset (4 clocks), ramp (16), settle (4) and the flipped ramp (16) up to the decision. Each level
* changes at a clock edge with the 1 us edges of the co-simulation's bridges.
.param period = 244.140625u
.param edge = 1u
.param t_reset = {4m + period}
.param t_ramp = {4m + 5 * period}
.param t_settle = {4m + 21 * period}
.param t_flip = {4m + 25 * period}
vpd pd 0 0
vrst rst 0 pwl(0 0 1m {vdd} {t_ramp} {vdd} {t_ramp + edge} 0 {t_settle} 0 {t_settle + edge} {vdd} {t_flip} {vdd} {t_flip + edge} 0)
vconn conn 0 pwl(0 0 1m {vdd} {t_settle} {vdd} {t_settle + edge} 0 {t_flip} 0 {t_flip + edge} {vdd})
vflp flp 0 pwl(0 0 {t_settle} 0 {t_settle + edge} {vdd})
vswp swp 0 pwl(0 0 1m {vdd} {t_reset} {vdd} {t_reset + edge} 0 {t_settle} 0 {t_settle + edge} {vdd})

* kit buffers and inverters, as in hubal_top
xbpd pdb pd vdd 0 sg13g2_buf_1
xbrs rstb rst vdd 0 sg13g2_buf_1
xbcn connb conn vdd 0 sg13g2_buf_1
xbfl flpb flp vdd 0 sg13g2_buf_1
xbsw swpb swp vdd 0 sg13g2_buf_1
xipd pdn pdb vdd 0 sg13g2_inv_1
xirs rstn rstb vdd 0 sg13g2_inv_1
xicn connn connb vdd 0 sg13g2_inv_1
xifl flpn flpb vdd 0 sg13g2_inv_1
xisw swpn swpb vdd 0 sg13g2_inv_1

* calibration path
xlad pdb t1 t0 tth vdd 0 hubal_ladder
xrep r t0 t1 pbias nbias ncas pcas rstb rstn connb connn flpb flpn swpb swpn pdb pdn vdd 0 hubal_replica
xcmp tth r pdb iref cmpa vdd 0 hubal_comparator
xbcm cmp cmpa vdd 0 sg13g2_buf_1

* A reltol of 1e-5 gets the transient through the flip edge, where 1e-4 stalled at slow_cold. Without
* gmin 1e-15 slow_cold once ran through with a first half of twice the current and a flat second half.
.options reltol=1e-5 gmin=1e-15

.control
save v(r) v(t0) v(tth) v(cmp) v(vdd) i(vtail)
* Control lines take no parameters: the times are 2 us before the settle and before the decision at
* 4 ms and 41 periods, and 20 us after the flip. The run stops 1 us before the decision, as the reset
* edge there stalled the step at slow_cold. Steps stay under 5 us: with the replica's sink pull-down
* foot on MNP the supply ramp at slow_cold stopped at iref with 10 us, as in the calibration bench.
tran 1u 14.008765625m 0 5u
meas tran first_r find v(r) at=9.124953125m
meas tran first_t0 find v(t0) at=9.124953125m
meas tran flip_r find v(r) at=10.123515625m
meas tran end_r find v(r) at=14.007765625m
meas tran end_t0 find v(t0) at=14.007765625m
meas tran end_tth find v(tth) at=14.007765625m
meas tran end_cmp find v(cmp) at=14.007765625m
meas tran end_vdd find v(vdd) at=14.007765625m
meas tran end_tail find i(vtail) at=14.007765625m
let first_half_mv = 1e3 * (first_r - first_t0)
let flip_mv = 1e3 * (end_t0 - flip_r)
let ramp_mv = 1e3 * (end_t0 - end_r)
let vth_mv = 1e3 * (end_t0 - end_tth)
let passed = end_cmp / end_vdd
let tail_pa = 1e12 * abs(end_tail)
print first_half_mv flip_mv ramp_mv vth_mv passed tail_pa
.endc
.end
