# OTA layout offsets from integer widths

layout/hubal_ota.tcl places every segment by its centre and finds the stub band and the gate strip at w/2 from it. The device table gave the pair's width as 5 and the foot's as 1, and Tcl's `expr` divides two integers as integers, so w/2 came out as 2 and 0. The first `signoff run signoff/hubal_core.toml --only drc,lvs -v` on the drawn hubal_ota failed M2.d (6) and V2.c1 (7) at Via2 pads that had landed beside the pair's gate strips, and LVS found inp and inn each two gates short and nbias 32 foot gates short. The narrow segments (0.3 and 0.4 um) were placed right only because their widths were already written with a decimal point.

The script now divides by 2.0. Any offset computed from a table value in Magic Tcl should use a floating-point constant, because a table entry may be written either way.
