* hubal_dac: output current at codes 0, 12 and 31, LSB and off-switch leakage

* supplies
vdd vdd 0 {vdd}
vdac dacvdd 0 {vdd}
vdump dump 0 0

* pref as hubal_bias makes it: 3 nA into eleven DAC units as diodes, held by 2 pF
* The bias block itself is left out, so the bench runs with the drawn DAC alone as well.
ipref pref 0 3n
xr1 pref pref vdd vdd sg13_lv_pmos w=1u l=10u
xr2 pref pref vdd vdd sg13_lv_pmos w=1u l=10u
xr3 pref pref vdd vdd sg13_lv_pmos w=1u l=10u
xr4 pref pref vdd vdd sg13_lv_pmos w=1u l=10u
xr5 pref pref vdd vdd sg13_lv_pmos w=1u l=10u
xr6 pref pref vdd vdd sg13_lv_pmos w=1u l=10u
xr7 pref pref vdd vdd sg13_lv_pmos w=1u l=10u
xr8 pref pref vdd vdd sg13_lv_pmos w=1u l=10u
xr9 pref pref vdd vdd sg13_lv_pmos w=1u l=10u
xr10 pref pref vdd vdd sg13_lv_pmos w=1u l=10u
xr11 pref pref vdd vdd sg13_lv_pmos w=1u l=10u
cpref pref vdd 2p

* load: the Itune diode of hubal_bias, two parallel stacks of ten 1u/10u NMOS
.subckt itune_stack top bottom
xs1 top top s1 bottom sg13_lv_nmos w=1u l=10u
xs2 s1 top s2 bottom sg13_lv_nmos w=1u l=10u
xs3 s2 top s3 bottom sg13_lv_nmos w=1u l=10u
xs4 s3 top s4 bottom sg13_lv_nmos w=1u l=10u
xs5 s4 top s5 bottom sg13_lv_nmos w=1u l=10u
xs6 s5 top s6 bottom sg13_lv_nmos w=1u l=10u
xs7 s6 top s7 bottom sg13_lv_nmos w=1u l=10u
xs8 s7 top s8 bottom sg13_lv_nmos w=1u l=10u
xs9 s8 top s9 bottom sg13_lv_nmos w=1u l=10u
xs10 s9 top bottom bottom sg13_lv_nmos w=1u l=10u
.ends itune_stack
xt1 itune 0 itune_stack
xt2 itune 0 itune_stack
vout iout itune 0
xdac d0 d1 d2 d3 d4 d0n d1n d2n d3n d4n pref iout dacvdd dump hubal_dac

* code 0 until 1 ms, 12 until 2 ms, then 31, with 1 ns edges
vd0 d0 0 pwl(0 0 2m 0 2.000001m {vdd})
vd1 d1 0 pwl(0 0 2m 0 2.000001m {vdd})
vd2 d2 0 pwl(0 0 1m 0 1.000001m {vdd})
vd3 d3 0 pwl(0 0 1m 0 1.000001m {vdd})
vd4 d4 0 pwl(0 0 2m 0 2.000001m {vdd})
vd0n d0n 0 pwl(0 {vdd} 2m {vdd} 2.000001m 0)
vd1n d1n 0 pwl(0 {vdd} 2m {vdd} 2.000001m 0)
vd2n d2n 0 pwl(0 {vdd} 1m {vdd} 1.000001m 0)
vd3n d3n 0 pwl(0 {vdd} 1m {vdd} 1.000001m 0)
vd4n d4n 0 pwl(0 {vdd} 2m {vdd} 2.000001m 0)

.control
save i(vout) i(vdump) i(vdac) i(vd0n) i(vd1n) i(vd2n) i(vd3n) i(vd4n)
tran 2u 3m

let iout = i(vout)
let idump = i(vdump)
let igate = -(i(vd0n) + i(vd1n) + i(vd2n) + i(vd3n) + i(vd4n))
let idac = -i(vdac)
meas tran i0 avg iout from=0.9m to=1m
meas tran i12 avg iout from=1.9m to=2m
meas tran i31 avg iout from=2.9m to=3m
meas tran idd12 avg idac from=1.9m to=2m
meas tran gate0 avg igate from=0.9m to=1m
meas tran dump31 avg idump from=2.9m to=3m

let i0_na = i0 * 1e9
let i12_na = i12 * 1e9
let i31_na = i31 * 1e9
let lsb_na = (i31_na - i0_na) / 31
let idd_na = idd12 * 1e9
print i0_na i12_na i31_na lsb_na idd_na

* reference check
* The 40 base units and the 31 switched ones are the same device on pref, so their currents agree
* unless the operating point is false.
let unit_na = i0_na / 40
let ref_ok = (unit_na gt 0.2) * (unit_na lt 0.35) * (abs(lsb_na / unit_na - 1) lt 0.1)
print unit_na ref_ok

* The iout switches' off current can't be read at a pin, so we bound it. At code 0 their gate
* current comes from d0n to d4n, and the rest (channel, drain junction) is no larger than what
* the identical dump switches pass into vss at code 31, where their drains sit lower.
let leak_pa = (abs(gate0) + abs(dump31)) * 1e12
let leakage_lsb = leak_pa / (lsb_na * 1e3)
print leak_pa leakage_lsb
.endc
.end
