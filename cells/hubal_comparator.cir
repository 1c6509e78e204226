* hubal_comparator: two-stage continuous-time comparator with power-down and output clamp
.pins inp:in inn:in pd:in pref:in out:out vdd:io vss:io

* tail
MSWT st pd vdd vdd pmos w=0.5u l=10u stack=2 ; off with pd high, W/L 0.025 leaks a few pA at ff 70 C
MT ts pref st vdd pmos w=0.5u l=10u m=40 ; 40 DAC units, about 11 nA

* input pair
M1 x1 inp ts ts pmos w=4u l=4u ; gate tunnelling of about 20 fA per um2 on the ramp node limits the area, 16 um2 gives 0.8 mV sigma. Well on the tail, as a well at vdd tunnels ten times more
M2 x2 inn ts ts pmos w=4u l=4u ; matched to M1, gate is the ramp node

* mirror load
ML1 x1 x1 vss vss nmos w=1u l=10u stack=8 ; W/L 0.0125 keeps the diode saturated at ff 70 C, 80 um2 for matching
ML2 x2 x1 vss vss nmos w=1u l=10u stack=8 ; matched to ML1

* second stage
MSWB sb pd vdd vdd pmos w=0.5u l=10u stack=2 ; off with pd high
MB y pref sb vdd pmos w=0.5u l=10u m=32 ; 1.6 times the load current, as MN has 1.6 times its W/L, so y balances at the diode level
MN y x2 vss vss nmos w=0.15u l=5u stack=2 ; minimum width, carries the second-stage current at the diode level with only 1.5 um2 of gate on x2

* output NOR with pd clamp
MO1 o1 pd vdd vdd pmos w=0.3u l=10u ; cuts the pull-up with pd high, long as it leaks at zero Vgs
MO2 out y o1 vdd pmos w=0.3u l=2u ; inverts y
MO3 out y vss vss nmos w=0.3u l=2u ; inverts y
MO4 out pd vss vss nmos w=0.3u l=1u ; holds out at vss with pd high
