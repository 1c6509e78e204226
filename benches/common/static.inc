* hubal_top at a code the including deck sets, calibration path powered down, for small-signal runs
.include $ROOT/benches/common/held.inc

* differential source through the preamplifier's 100 kohm on each input
vsig sig vcm dc 0 ac 1
rinp sig vinp 100k
rinn vcm vinn 100k
