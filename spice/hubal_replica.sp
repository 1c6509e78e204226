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

* CR 3.98 pF puts the threshold half an LSB above the filter's best code at typical, as the search truncates
xcr ca cb cap_cmim w=51.5u l=51.5u

* estimated wire loads
xwr r vss cparasitic c=50f
xwa ra vss cparasitic c=30f
xwb rb vss cparasitic c=30f
.ends hubal_replica
