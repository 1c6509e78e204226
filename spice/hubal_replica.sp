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

* CR 3.63 pF (0.912 of the first cut's 3.98 pF) puts the threshold near half an LSB above the best code,
* as the search truncates. With the drawn fold the search landed at 16 against a best of 10 at typical and
* at 18 against 14 at fast_hot, so CR is scaled between the two corners' ratios, 0.894 and 0.931.
xcr ca cb cap_cmim w=49.2u l=49.2u

* estimated wire loads
xwr r vss cparasitic c=50f
xwa ra vss cparasitic c=30f
xwb rb vss cparasitic c=30f
.ends hubal_replica
