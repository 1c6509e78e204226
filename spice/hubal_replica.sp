* hubal_replica: four filter OTAs integrating the ladder step onto CR
.subckt hubal_replica r t0 t1 pbias nbias ncas pcas rst rstn conn connn flp flpn swp swpn pd pdn vdd vss

xsw rst rstn conn connn flp flpn swp swpn pd pdn r ca cb t0 t1 ra rb nbias nbr vdd vss hubal_switches

* four OTAs, so the ramp sees 4 gm on CR
* The tails sit on pbias in both modes, so the shared line carries the same gates during the search and
* after done. Only the sinks are switched.
xo1 ra rb r pbias nbr ncas pcas vdd vss hubal_ota
xo2 ra rb r pbias nbr ncas pcas vdd vss hubal_ota
xo3 ra rb r pbias nbr ncas pcas vdd vss hubal_ota
xo4 ra rb r pbias nbr ncas pcas vdd vss hubal_ota

* CR 3.75 pF (50 um square) puts the threshold about half an LSB above the best code, as the search
* truncates. At 3.63 pF the search landed 2, 1, 1, 0 and 2 LSB below the best code at typical, slow_cold,
* fast_hot, ff 0 C and ss 70 C; at 3.70 pF 1, 0, 0, 0 and 1 below, and 2 below at ff, 1.08 V, 70 C.
xcr ca cb cap_cmim w=50.0u l=50.0u

* estimated wire loads
xwr r vss cparasitic c=50f
xwa ra vss cparasitic c=30f
xwb rb vss cparasitic c=30f
.ends hubal_replica
