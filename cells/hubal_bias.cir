* hubal_bias: reference mirror, divide-down mirror and cascode bias, weak inversion
.pins iref:in itune:in pref:out pbias:out nbias:out ncas:out pcas:out vdd:io vss:io

* reference mirror
MR iref iref vss vss nmos w=0.5u l=10u stack=3 ; 10 nA diode, W/L 0.017 keeps it saturated at ff 70 C
MRO pref iref vss vss nmos w=0.5u l=10u stack=22 ; 3/22 of iref, 1.36 nA
MPR pref pref vdd vdd pmos w=1u l=10u m=5 ; five DAC units, so 0.27 nA a unit

* divide-down mirror
MT itune itune vss vss nmos w=0.5u l=10u stack=2 ; Itune diode, 10 um2 because NMOS gate current at 0.2 V is 0.1 pA/um2
MTO pbias itune vss vss nmos w=0.5u l=10u stack=16 ; Itune/8
MPB pbias pbias vdd vdd pmos w=2.2u l=10u m=4 ; W/L of 20 OTA tails, so Itune/160 a tail, and 1.75 nA keeps the pbias gate current near 2.5%

* nbias loop
MRF replica pbias vdd vdd pmos w=1.6u l=10u stack=5 ; 0.75 of a tail, 1.6 um instead of 1.65 um for the narrow-width gain
MRS replica nbias vss vss nmos w=0.3u l=10u stack=8 ; copy of the OTA sink
MF vdd replica nbias vss nmos w=0.3u l=10u stack=8 ; follower, 0.19 V above nbias at 1 nA, 24 um2 so its gate takes about 1 pA
MPD nbias iref vss vss nmos w=0.5u l=10u stack=30 ; 0.9 nA pull-down, sets the follower gm against 36 sink gates
CC replica vss cmim w=14u l=14u ; 0.3 pF dominant pole, 1% overshoot and about 0.5 ms settling

* ncas
MNF ncas pbias vdd vdd pmos w=2.2u l=10u stack=5 ; one tail current
MNC ncas vss vss vdd pmos w=1u l=10u ; one PMOS Vsg above vss puts the sink drains at 0.28 to 0.35 V

* pcas
MPCT pcas_top pcas vdd vdd pmos w=0.4u l=10u stack=20 ; 1/50 of the cascode copy, so pcas_top sits 4 UT below vdd
MPCC pcas pcas pcas_top vdd pmos w=0.5u l=5u ; copy of the OTA mirror cascode, its source tracks the mirror drains
MPCK pcas nbias vss vss nmos w=0.3u l=10u stack=24 ; a third of a sink, the OTA mirror current

* decoupling
CPREF pref vdd cmim w=36u l=36u ; 2 pF holds the DAC gate line when the comparator switches during a trial
CIREF iref vss cmim w=26u l=26u ; 1 pF, the same for the reference diode
