* hubal_ota alone: transconductance and branch currents on bias made by kit-device fixtures

* The fixtures copy the stacks of hubal_bias that make each line at code 12, so that the OTA is
* the only cell in the deck and can be judged drawn while the bias block is not.

.subckt pmos_pair drain gate source bulk
xs1 drain gate s1 bulk sg13_lv_pmos w=2.2u l=10u
xs2 s1 gate source bulk sg13_lv_pmos w=2.2u l=10u
.ends pmos_pair

.subckt tail_stack drain gate source bulk
xs1 drain gate s1 bulk sg13_lv_pmos w=2.2u l=10u
xs2 s1 gate s2 bulk sg13_lv_pmos w=2.2u l=10u
xs3 s2 gate s3 bulk sg13_lv_pmos w=2.2u l=10u
xs4 s3 gate s4 bulk sg13_lv_pmos w=2.2u l=10u
xs5 s4 gate source bulk sg13_lv_pmos w=2.2u l=10u
.ends tail_stack

.subckt share_stack drain gate source bulk
xs1 drain gate s1 bulk sg13_lv_pmos w=1.45u l=10u
xs2 s1 gate s2 bulk sg13_lv_pmos w=1.45u l=10u
xs3 s2 gate s3 bulk sg13_lv_pmos w=1.45u l=10u
xs4 s3 gate s4 bulk sg13_lv_pmos w=1.45u l=10u
xs5 s4 gate source bulk sg13_lv_pmos w=1.45u l=10u
.ends share_stack

.subckt sink_stack drain gate source bulk
xs1 drain gate s1 bulk sg13_lv_nmos w=0.4u l=10u
xs2 s1 gate s2 bulk sg13_lv_nmos w=0.4u l=10u
xs3 s2 gate s3 bulk sg13_lv_nmos w=0.4u l=10u
xs4 s3 gate s4 bulk sg13_lv_nmos w=0.4u l=10u
xs5 s4 gate s5 bulk sg13_lv_nmos w=0.4u l=10u
xs6 s5 gate s6 bulk sg13_lv_nmos w=0.4u l=10u
xs7 s6 gate source bulk sg13_lv_nmos w=0.4u l=10u
.ends sink_stack

.subckt foot_stack drain gate source bulk
xs1 drain gate s1 bulk sg13_lv_nmos w=1u l=0.13u
xs2 s1 gate s2 bulk sg13_lv_nmos w=1u l=0.13u
xs3 s2 gate s3 bulk sg13_lv_nmos w=1u l=0.13u
xs4 s3 gate s4 bulk sg13_lv_nmos w=1u l=0.13u
xs5 s4 gate s5 bulk sg13_lv_nmos w=1u l=0.13u
xs6 s5 gate s6 bulk sg13_lv_nmos w=1u l=0.13u
xs7 s6 gate s7 bulk sg13_lv_nmos w=1u l=0.13u
xs8 s7 gate s8 bulk sg13_lv_nmos w=1u l=0.13u
xs9 s8 gate s9 bulk sg13_lv_nmos w=1u l=0.13u
xs10 s9 gate s10 bulk sg13_lv_nmos w=1u l=0.13u
xs11 s10 gate s11 bulk sg13_lv_nmos w=1u l=0.13u
xs12 s11 gate s12 bulk sg13_lv_nmos w=1u l=0.13u
xs13 s12 gate s13 bulk sg13_lv_nmos w=1u l=0.13u
xs14 s13 gate s14 bulk sg13_lv_nmos w=1u l=0.13u
xs15 s14 gate s15 bulk sg13_lv_nmos w=1u l=0.13u
xs16 s15 gate s16 bulk sg13_lv_nmos w=1u l=0.13u
xs17 s16 gate s17 bulk sg13_lv_nmos w=1u l=0.13u
xs18 s17 gate s18 bulk sg13_lv_nmos w=1u l=0.13u
xs19 s18 gate s19 bulk sg13_lv_nmos w=1u l=0.13u
xs20 s19 gate s20 bulk sg13_lv_nmos w=1u l=0.13u
xs21 s20 gate s21 bulk sg13_lv_nmos w=1u l=0.13u
xs22 s21 gate s22 bulk sg13_lv_nmos w=1u l=0.13u
xs23 s22 gate s23 bulk sg13_lv_nmos w=1u l=0.13u
xs24 s23 gate s24 bulk sg13_lv_nmos w=1u l=0.13u
xs25 s24 gate s25 bulk sg13_lv_nmos w=1u l=0.13u
xs26 s25 gate s26 bulk sg13_lv_nmos w=1u l=0.13u
xs27 s26 gate s27 bulk sg13_lv_nmos w=1u l=0.13u
xs28 s27 gate s28 bulk sg13_lv_nmos w=1u l=0.13u
xs29 s28 gate s29 bulk sg13_lv_nmos w=1u l=0.13u
xs30 s29 gate s30 bulk sg13_lv_nmos w=1u l=0.13u
xs31 s30 gate s31 bulk sg13_lv_nmos w=1u l=0.13u
xs32 s31 gate source bulk sg13_lv_nmos w=1u l=0.13u
.ends foot_stack

.subckt narrow_stack drain gate source bulk
xs1 drain gate s1 bulk sg13_lv_nmos w=0.5u l=10u
xs2 s1 gate s2 bulk sg13_lv_nmos w=0.5u l=10u
xs3 s2 gate s3 bulk sg13_lv_nmos w=0.5u l=10u
xs4 s3 gate s4 bulk sg13_lv_nmos w=0.5u l=10u
xs5 s4 gate s5 bulk sg13_lv_nmos w=0.5u l=10u
xs6 s5 gate s6 bulk sg13_lv_nmos w=0.5u l=10u
xs7 s6 gate s7 bulk sg13_lv_nmos w=0.5u l=10u
xs8 s7 gate s8 bulk sg13_lv_nmos w=0.5u l=10u
xs9 s8 gate s9 bulk sg13_lv_nmos w=0.5u l=10u
xs10 s9 gate s10 bulk sg13_lv_nmos w=0.5u l=10u
xs11 s10 gate s11 bulk sg13_lv_nmos w=0.5u l=10u
xs12 s11 gate source bulk sg13_lv_nmos w=0.5u l=10u
.ends narrow_stack

.subckt narrow_stack_p drain gate source bulk
xs1 drain gate s1 bulk sg13_lv_pmos w=1.2u l=10u
xs2 s1 gate s2 bulk sg13_lv_pmos w=1.2u l=10u
xs3 s2 gate s3 bulk sg13_lv_pmos w=1.2u l=10u
xs4 s3 gate s4 bulk sg13_lv_pmos w=1.2u l=10u
xs5 s4 gate s5 bulk sg13_lv_pmos w=1.2u l=10u
xs6 s5 gate s6 bulk sg13_lv_pmos w=1.2u l=10u
xs7 s6 gate s7 bulk sg13_lv_pmos w=1.2u l=10u
xs8 s7 gate s8 bulk sg13_lv_pmos w=1.2u l=10u
xs9 s8 gate s9 bulk sg13_lv_pmos w=1.2u l=10u
xs10 s9 gate source bulk sg13_lv_pmos w=1.2u l=10u
.ends narrow_stack_p

.subckt narrow_stack_3 drain gate source bulk
xs1 drain gate s1 bulk sg13_lv_nmos w=0.5u l=10u
xs2 s1 gate s2 bulk sg13_lv_nmos w=0.5u l=10u
xs3 s2 gate source bulk sg13_lv_nmos w=0.5u l=10u
.ends narrow_stack_3

* supplies, the OTA on its own so that its current can be read
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}

* pbias: Itune/8 at code 12 into a copy of MPB, eight diode stacks of two tail segments (W/L of 20 tails)
ipbias pbias 0 1.76n
xpb1 pbias pbias vdd vdd pmos_pair
xpb2 pbias pbias vdd vdd pmos_pair
xpb3 pbias pbias vdd vdd pmos_pair
xpb4 pbias pbias vdd vdd pmos_pair
xpb5 pbias pbias vdd vdd pmos_pair
xpb6 pbias pbias vdd vdd pmos_pair
xpb7 pbias pbias vdd vdd pmos_pair
xpb8 pbias pbias vdd vdd pmos_pair

* ncas: one tail current into a PMOS one Vsg above vss (MNF, MNC)
xnf ncas pbias vdd vdd tail_stack
xnc ncas 0 0 vdd sg13_lv_pmos w=1u l=10u

* pcas: copies of the sinks and foot pull on a cascode diode over its top stack (MPCT, MPCC, MPCK, MPCL)
xpct pcas_top pcas vdd vdd narrow_stack_p
xpcc pcas pcas pcas_top vdd sg13_lv_pmos w=3u l=5u
xpck1 pcas nbias psl 0 sink_stack
xpck2 pcas nbias psl 0 sink_stack
xpcl psl nbias 0 0 foot_stack

* nbias: the replica loop (MRF, MRS, MRL, MF, MPD, CC), MPD's gate on a copy of the reference diode
iref vdd iref 10n
xr1 iref iref 0 0 narrow_stack
xr2 iref iref 0 0 narrow_stack
xr3 iref iref 0 0 narrow_stack
xr4 iref iref 0 0 narrow_stack
xrf1 replica pbias vdd vdd share_stack
xrf2 replica pbias vdd vdd share_stack
xrs1 replica nbias rsl 0 sink_stack
xrs2 replica nbias rsl 0 sink_stack
xrl rsl nbias 0 0 foot_stack
xcc replica 0 cap_cmim w=20u l=20u
xf1 vdd replica f1 0 sg13_lv_nmos w=0.3u l=10u
xf2 f1 replica f2 0 sg13_lv_nmos w=0.3u l=10u
xf3 f2 replica f3 0 sg13_lv_nmos w=0.3u l=10u
xf4 f3 replica f4 0 sg13_lv_nmos w=0.3u l=10u
xf5 f4 replica f5 0 sg13_lv_nmos w=0.3u l=10u
xf6 f5 replica f6 0 sg13_lv_nmos w=0.3u l=10u
xf7 f6 replica f7 0 sg13_lv_nmos w=0.3u l=10u
xf8 f7 replica nbias 0 sg13_lv_nmos w=0.3u l=10u
xpd nbias iref pd 0 narrow_stack_3
xpd2 pd iref 0 0 narrow_stack

* the OTA, inputs at vcm, output held at vcm, small signal on inp
xdut inp inn out pbias nbias ncas pcas vdut 0 hubal_ota
vinp inp 0 dc {vcm} ac 1
vinn inn 0 {vcm}
vout out 0 {vcm}

.control
op
* The tail is read from its bias, as pbias gives each tail 1/20 of ipbias. The OTA's supply
* current less its output current is what its foot sinks, and the rest is the mirror's.
let tail_pa = @ipbias[dc] / 20 * 1e12
let supply_pa = -i(vdut) * 1e12
let output_pa = i(vout) * 1e12
let sinks_pa = supply_pa - output_pa
let sink_ratio = sinks_pa / (2 * tail_pa)
let mirror_ratio = (sinks_pa - tail_pa) / (2 * tail_pa)
let nbias_v = v(nbias)
let ncas_v = v(ncas)
let pcas_v = v(pcas)
let pbias_v = v(pbias)
print tail_pa supply_pa output_pa sink_ratio mirror_ratio nbias_v ncas_v pcas_v pbias_v

* A false operating point (a failed .op falls back to a short transient) stops the run.
let op_good = (sink_ratio gt 0.55) * (sink_ratio lt 0.9) * (mirror_ratio gt 0.05) * (mirror_ratio lt 0.4)
print op_good
if op_good lt 1
  echo "Error: false operating point"
  quit 1
end

ac lin 1 0.1 0.1
let gm_ns = abs(real(i(vout))) * 1e9
print gm_ns
.endc
.end
