* hubal_top at a fixed code (params code0 to code4) with the calibration path powered down, as after done
.include $ROOT/spice/hubal_filter.sp
.include $ROOT/spice/hubal_replica.sp
.include $ROOT/spice/hubal_top.sp

vdd vdd 0 {vdd}
iref vdd iref 10n
vcm vcm 0 {vcm}

* code from the including deck, replica, comparator and ladder off
vc0 c0 0 {code0}
vc1 c1 0 {code1}
vc2 c2 0 {code2}
vc3 c3 0 {code3}
vc4 c4 0 {code4}
vpd pd 0 {vdd}
vrst rst 0 {vdd}
vconn conn 0 {vdd}
vflp flp 0 0
vswp swp 0 0

xtop vinp vinn vcm vout iref c0 c1 c2 c3 c4 pd rst conn flp swp cmp vdd 0 hubal_top
cload vout 0 2p

