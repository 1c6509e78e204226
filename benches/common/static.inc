* hubal_top at a fixed code with the calibration path powered down, for small-signal runs
.include $ROOT/spice/hubal_filter.sp
.include $ROOT/spice/hubal_replica.sp
.include $ROOT/spice/hubal_top.sp

vdd vdd 0 {vdd}
iref vdd iref 10n
vcm vcm 0 {vcm}

* differential source through the preamplifier's 100 kohm on each input
vsig sig vcm dc 0 ac 1
rinp sig vinp 100k
rinn vcm vinn 100k

* code 12 unless altered, replica, comparator and ladder off
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 {vdd}
vc3 c3 0 {vdd}
vc4 c4 0 0
vpd pd 0 {vdd}
vrst rst 0 {vdd}
vconn conn 0 {vdd}
vflp flp 0 0
vswp swp 0 0

xtop vinp vinn vcm vout iref c0 c1 c2 c3 c4 pd rst conn flp swp cmp vdd 0 hubal_top
cload vout 0 2p

