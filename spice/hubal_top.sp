* hubal_top: self-tuning alpha-band filter with its calibration path
.subckt hubal_top vinp vinn vcm vout iref code0 code1 code2 code3 code4 pd rst conn flp swp cmp vdd vss

* logic outputs through kit buffers, complements through kit inverters
xbc0 c0 code0 vdd vss sg13g2_buf_1
xbc1 c1 code1 vdd vss sg13g2_buf_1
xbc2 c2 code2 vdd vss sg13g2_buf_1
xbc3 c3 code3 vdd vss sg13g2_buf_1
xbc4 c4 code4 vdd vss sg13g2_buf_1
xic0 c0n c0 vdd vss sg13g2_inv_1
xic1 c1n c1 vdd vss sg13g2_inv_1
xic2 c2n c2 vdd vss sg13g2_inv_1
xic3 c3n c3 vdd vss sg13g2_inv_1
xic4 c4n c4 vdd vss sg13g2_inv_1
xbpd pdb pd vdd vss sg13g2_buf_1
xbrs rstb rst vdd vss sg13g2_buf_1
xbcn connb conn vdd vss sg13g2_buf_1
xbfl flpb flp vdd vss sg13g2_buf_1
xbsw swpb swp vdd vss sg13g2_buf_1
xipd pdn pdb vdd vss sg13g2_inv_1
xirs rstn rstb vdd vss sg13g2_inv_1
xicn connn connb vdd vss sg13g2_inv_1
xifl flpn flpb vdd vss sg13g2_inv_1
xisw swpn swpb vdd vss sg13g2_inv_1

* tuning current and bias
xdac c0 c1 c2 c3 c4 c0n c1n c2n c3n c4n pref itune vdd vss hubal_dac
xbias iref itune pref pbias nbias ncas pcas vdd vss hubal_bias

* signal path
xfilt vinp vinn vcm vout h pbias nbias ncas pcas vdd vss hubal_filter

* calibration path
xlad pdb t1 t0 tth vdd vss hubal_ladder
xrep r t0 t1 pbias nbias ncas pcas rstb rstn connb connn flpb flpn swpb swpn pdb pdn vdd vss hubal_replica
xcmp tth r pdb iref cmpa vdd vss hubal_comparator
xbcm cmp cmpa vdd vss sg13g2_buf_1

* estimated wire loads on the long nets
xwpb pbias vss cparasitic c=300f
xwnb nbias vss cparasitic c=300f
xwnc ncas vss cparasitic c=300f
xwpc pcas vss cparasitic c=300f
xwpr pref vss cparasitic c=100f
xwit itune vss cparasitic c=50f
.ends hubal_top
