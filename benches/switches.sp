* hubal_switches: switch states, off leakage and charge injection

vdd vdd 0 {vdd}
vt0 t0 0 {vcm}
vt1 t1 0 {vcm + 0.015}
.param pb = {vdd - 0.25}
.param nb = 0.1

* state A: conn, flp low, swp low, pd low, r driven
vra ra_r 0 {vcm - 0.1}
vnba nba 0 {nb}
xa 0 vdd vdd 0 0 vdd 0 vdd 0 vdd ra_r a_ca a_cb t0 t1 a_ra a_rb nba a_nbr vdd 0 hubal_switches
rla1 a_ca 0 1g
rla2 a_cb 0 1g
rla3 a_ra 0 1g
rla4 a_rb 0 1g

* state B: conn, flp high, swp high, pd high, r driven
vrb rb_r 0 {vcm - 0.1}
vnbb nbb 0 {nb}
xb 0 vdd vdd 0 vdd 0 vdd 0 vdd 0 rb_r b_ca b_cb t0 t1 b_ra b_rb nbb b_nbr vdd 0 hubal_switches
rlb1 b_ca 0 1g
rlb2 b_cb 0 1g
rlb3 b_ra 0 1g
rlb4 b_rb 0 1g

* The other instances take their sink line from a source of their own, so that nbias_on_pa and
* nbias_pd_pa are the loads of one replica's switches.
vnbo nbo 0 {nb}

* state C: rst high, conn low
xc vdd 0 0 vdd 0 vdd 0 vdd 0 vdd c_r c_ca c_cb t0 t1 c_ra c_rb nbo c_nbr vdd 0 hubal_switches
rlc1 c_r 0 1g
rlc2 c_ca 0 1g
rlc3 c_cb 0 1g

* hold: everything open on r, ca and cb, which sit where a trial leaves them
vlr lr 0 {vcm - 0.15}
vlca lca 0 {vcm + 0.1}
vlcb lcb 0 {vcm - 0.1}
xl 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd lr lca lcb t0 t1 l_ra l_rb nbo l_nbr vdd 0 hubal_switches

* The ramp node in the replica's two ramp states, without CR: conn on, with flp and swp low above t0
* (first half) and high below it (second half). ca and cb follow r and t0 through the on switches.
vru ru 0 dc {vcm + 0.075} ac 1
xru 0 vdd vdd 0 0 vdd 0 vdd 0 vdd ru u_ca u_cb t0 t1 u_ra u_rb nbo u_nbr vdd 0 hubal_switches
vrm rm 0 dc {vcm - 0.075} ac 1
xrm 0 vdd vdd 0 vdd 0 vdd 0 0 vdd rm m_ca m_cb t0 t1 m_ra m_rb nbo m_nbr vdd 0 hubal_switches
vrw rw 0 dc {vcm - 0.15} ac 1
xrw 0 vdd vdd 0 vdd 0 vdd 0 0 vdd rw w_ca w_cb t0 t1 w_ra w_rb nbo w_nbr vdd 0 hubal_switches

* charge injection: rst opens at 10 us, conn at 30 us, CR of 4 pF
vrst rst 0 pwl(0 {vdd} 10u {vdd} 10.001u 0)
vrstn rstn 0 pwl(0 0 10u 0 10.001u {vdd})
vconn conn 0 pwl(0 {vdd} 30u {vdd} 30.001u 0)
vconnn connn 0 pwl(0 0 30u 0 30.001u {vdd})
xq rst rstn conn connn 0 vdd 0 vdd 0 vdd q_r q_ca q_cb t0 t1 q_ra q_rb nbo q_nbr vdd 0 hubal_switches
ccr q_ca q_cb 4p
cpr q_r 0 0.2p

.control
op
let a_ok = (abs(v(a_ca) - v(ra_r)) lt 1m) * (abs(v(a_cb) - v(t0)) lt 1m) * (abs(v(a_ra) - v(t1)) lt 1m) * (abs(v(a_rb) - v(t0)) lt 1m) * (abs(v(a_nbr) - v(nba)) lt 1m)
let b_ok = (abs(v(b_ca) - v(t0)) lt 1m) * (abs(v(b_cb) - v(rb_r)) lt 1m) * (abs(v(b_ra) - v(t0)) lt 1m) * (abs(v(b_rb) - v(t1)) lt 1m) * (abs(v(b_nbr)) lt 1m)
let c_ok = (abs(v(c_r) - v(t0)) lt 1m) * (abs(v(c_ca)) lt 0.1) * (abs(v(c_cb)) lt 0.1)
print a_ok b_ok c_ok
print v(a_ca) v(a_cb) v(a_ra) v(a_rb) v(a_nbr)
print v(b_ca) v(b_cb) v(b_ra) v(b_rb) v(b_nbr)
print v(c_r) v(c_ca) v(c_cb)
let leak_r_pa = -1e12 * i(vlr)
let leak_ca_pa = -1e12 * i(vlca)
let leak_cb_pa = -1e12 * i(vlcb)
let nbias_on_pa = -1e12 * i(vnba)
let nbias_pd_pa = -1e12 * i(vnbb)
print leak_r_pa leak_ca_pa leak_cb_pa nbias_on_pa nbias_pd_pa
let leak_r_up_pa = -1e12 * i(vru)
let leak_r_mid_pa = -1e12 * i(vrm)
let leak_r_low_pa = -1e12 * i(vrw)
print leak_r_up_pa leak_r_mid_pa leak_r_low_pa

* junctions and overlaps on r in the same states
ac lin 1 10k 10k
let c_r_up_ff = -imag(i(vru)) / (2 * pi * 10k) * 1e15
let c_r_mid_ff = -imag(i(vrm)) / (2 * pi * 10k) * 1e15
let c_r_low_ff = -imag(i(vrw)) / (2 * pi * 10k) * 1e15
print c_r_up_ff c_r_mid_ff c_r_low_ff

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
