* hubal_filter: 8 Hz Butterworth highpass into a 12 Hz Butterworth lowpass
.subckt hubal_filter vinp vinn vcm vout h pbias nbias ncas pcas vdd vss

* highpass, H/vd = s^2 / (s^2 + s gm/CB + gm^2/(CA CB))
xg1 vinp vinn h pbias nbias ncas pcas vdd vss hubal_ota
xg2 b h h pbias nbias ncas pcas vdd vss hubal_ota
xg3 vcm h a pbias nbias ncas pcas vdd vss hubal_ota
xg4 a h b pbias nbias ncas pcas vdd vss hubal_ota
* CA 36.5 pF and CB 18.25 pF put 8.0 Hz at gm 1.34 nS with the gate loads, CB/CA = 0.5 for Q 0.707
xca a vss cap_cmim w=156.0u l=156.0u
xcb b vss cap_cmim w=110.3u l=110.3u
* no CH: the 0.8 pF of gates at H already put the G2 loop pole near 250 Hz, and more would sag the highpass passband

* lowpass, every stage two OTAs for twice the gm and lower noise
xg5a h vout p pbias nbias ncas pcas vdd vss hubal_ota
xg5b h vout p pbias nbias ncas pcas vdd vss hubal_ota
xg7a vcm p p pbias nbias ncas pcas vdd vss hubal_ota
xg7b vcm p p pbias nbias ncas pcas vdd vss hubal_ota
xg6a p vcm vout pbias nbias ncas pcas vdd vss hubal_ota
xg6b p vcm vout pbias nbias ncas pcas vdd vss hubal_ota
* C3 24.3 pF and C4 48.6 pF plus the 2 pF load put 12.0 Hz at 2 x 1.35 nS, C3/C4 = 0.5 for Q 0.707
xc3 p vss cap_cmim w=127.3u l=127.3u
xc4 vout vss cap_cmim w=180.0u l=180.0u

* estimated wire loads on the long nets
xwh h vss cparasitic c=150f
xwa a vss cparasitic c=100f
xwb b vss cparasitic c=100f
xwp p vss cparasitic c=150f
xwo vout vss cparasitic c=150f
.ends hubal_filter
