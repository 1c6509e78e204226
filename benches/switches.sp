* hubal_switches: switch states, off leakage and charge injection

vdd vdd 0 {vdd}
vt0 t0 0 {vcm}
vt1 t1 0 {vcm + 0.015}

* state A: conn, flp low, swp low, pd low, r driven
vra ra_r 0 {vcm - 0.1}
xa 0 vdd vdd 0 0 vdd 0 vdd 0 ra_r a_ca a_cb t0 t1 a_ra a_rb a_vr vdd 0 hubal_switches
rla5 a_vr 0 1g
rla1 a_ca 0 1g
rla2 a_cb 0 1g
rla3 a_ra 0 1g
rla4 a_rb 0 1g

* state B: conn, flp high, swp high, pd high, r driven
vrb rb_r 0 {vcm - 0.1}
xb 0 vdd vdd 0 vdd 0 vdd 0 vdd rb_r b_ca b_cb t0 t1 b_ra b_rb b_vr vdd 0 hubal_switches
rlb1 b_ca 0 1g
rlb2 b_cb 0 1g
rlb3 b_ra 0 1g
rlb4 b_rb 0 1g

* state C: rst high, conn low
xc vdd 0 0 vdd 0 vdd 0 vdd 0 c_r c_ca c_cb t0 t1 c_ra c_rb c_vr vdd 0 hubal_switches
rlc1 c_r 0 1g
rlc2 c_ca 0 1g
rlc3 c_cb 0 1g

* hold: everything open on r, ca and cb, which sit where a trial leaves them
vlr lr 0 {vcm - 0.15}
vlca lca 0 {vcm + 0.1}
vlcb lcb 0 {vcm - 0.1}
xl 0 vdd 0 vdd 0 vdd 0 vdd 0 lr lca lcb t0 t1 l_ra l_rb l_vr vdd 0 hubal_switches

* charge injection: rst opens at 10 us, conn at 30 us, CR of 4 pF
vrst rst 0 pwl(0 {vdd} 10u {vdd} 10.001u 0)
vrstn rstn 0 pwl(0 0 10u 0 10.001u {vdd})
vconn conn 0 pwl(0 {vdd} 30u {vdd} 30.001u 0)
vconnn connn 0 pwl(0 0 30u 0 30.001u {vdd})
xq rst rstn conn connn 0 vdd 0 vdd 0 q_r q_ca q_cb t0 t1 q_ra q_rb q_vr vdd 0 hubal_switches
ccr q_ca q_cb 4p
cpr q_r 0 0.2p

* replica load on the shared bias, searching (pd low) and after done (pd high), each with its own
* bias chain at code 12 and the lines' currents read through 0 V sources at the replica's pins
.include $ROOT/spice/hubal_replica.sp
iref_s vdd iref_s 10n
iref_d vdd iref_d 10n
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 {vdd}
vc3 c3 0 {vdd}
vc4 c4 0 0
vc0n c0n 0 {vdd}
vc1n c1n 0 {vdd}
vc2n c2n 0 0
vc3n c3n 0 0
vc4n c4n 0 {vdd}
xdac_s c0 c1 c2 c3 c4 c0n c1n c2n c3n c4n pref_s itune_s vdd 0 hubal_dac
xbias_s iref_s itune_s pref_s pbias_s nbias_s ncas_s pcas_s vdd 0 hubal_bias
xdac_d c0 c1 c2 c3 c4 c0n c1n c2n c3n c4n pref_d itune_d vdd 0 hubal_dac
xbias_d iref_d itune_d pref_d pbias_d nbias_d ncas_d pcas_d vdd 0 hubal_bias
vps pbias_s ps 0
vns nbias_s ns 0
vpd pbias_d pdl 0
vnd nbias_d ndl 0
vt0r t0r 0 {vcm}
vt1r t1r 0 {vcm + 0.015}
xrs rs t0r t1r ps ns ncas_s pcas_s 0 vdd vdd 0 0 vdd 0 vdd 0 vdd 0 hubal_replica
xrd rd t0r t1r pdl ndl ncas_d pcas_d vdd 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 hubal_replica

.control
op
let a_ok = (abs(v(a_ca) - v(ra_r)) lt 1m) * (abs(v(a_cb) - v(t0)) lt 1m) * (abs(v(a_ra) - v(t1)) lt 1m) * (abs(v(a_rb) - v(t0)) lt 1m) * (abs(v(a_vr) - v(vdd)) lt 1m)
let b_ok = (abs(v(b_ca) - v(t0)) lt 1m) * (abs(v(b_cb) - v(rb_r)) lt 1m) * (abs(v(b_ra) - v(t0)) lt 1m) * (abs(v(b_rb) - v(t1)) lt 1m)
let c_ok = (abs(v(c_r) - v(t0)) lt 1m) * (abs(v(c_ca)) lt 0.1) * (abs(v(c_cb)) lt 0.1)
print a_ok b_ok c_ok
print v(a_ca) v(a_cb) v(a_ra) v(a_rb) v(a_vr)
print v(b_ca) v(b_cb) v(b_ra) v(b_rb) v(b_vr)
print v(c_r) v(c_ca) v(c_cb)
let leak_r_pa = -1e12 * i(vlr)
let leak_ca_pa = -1e12 * i(vlca)
let leak_cb_pa = -1e12 * i(vlcb)
print leak_r_pa leak_ca_pa leak_cb_pa

* bias lines against the bias bench's range, so a false operating point fails
let bias_ok = (v(vdd) - v(pbias_s) gt 0.1) * (v(vdd) - v(pbias_s) lt 0.5) * (v(vdd) - v(pbias_d) gt 0.1) * (v(vdd) - v(pbias_d) lt 0.5) * (abs(v(vdd) - v(xrs.vr)) lt 1m)
let pbias_search_pa = 1e12 * i(vps)
let pbias_done_pa = 1e12 * i(vpd)
let nbias_search_pa = 1e12 * i(vns)
let nbias_done_pa = 1e12 * i(vnd)
let pbias_shift_uv = 1e6 * (v(pbias_d) - v(pbias_s))
let vr_done = v(xrd.vr)
print bias_ok pbias_search_pa pbias_done_pa nbias_search_pa nbias_done_pa pbias_shift_uv vr_done

tran 10n 50u
meas tran r_before find v(q_r) at=9.9u
meas tran r_after find v(q_r) at=29.9u
let vcr = v(q_ca) - v(q_cb)
meas tran cr_before find vcr at=29.9u
meas tran cr_after find vcr at=49.9u
let rst_step_mv = 1e3 * (r_after - r_before)
let conn_step_mv = 1e3 * (cr_after - cr_before)
print rst_step_mv conn_step_mv
.endc
.end
