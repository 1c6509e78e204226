* hubal_bias: reference mirror, divide-down mirror and cascode bias, weak inversion
.pins iref:in itune:in pref:out pbias:out nbias:out ncas:out pcas:out vdd:io vss:io

* reference mirror
* Every ratioed device is built from the same segment as its partner and ratioed by series and
* parallel stacks, because the current per square moves by several percent with width.
MR1 iref iref vss vss nmos w=0.5u l=10u stack=12 ; four stacks of 12, W/L 1/60 that MPD copies, 240 um2 for matching
MR2 iref iref vss vss nmos w=0.5u l=10u stack=12
MR3 iref iref vss vss nmos w=0.5u l=10u stack=12
MR4 iref iref vss vss nmos w=0.5u l=10u stack=12
MRO1 pref iref vss vss nmos w=0.5u l=10u stack=20 ; two stacks of 20, 0.3 of iref for 11 units, 200 um2, gate current at ff 70 C near 2% of iref
MRO2 pref iref vss vss nmos w=0.5u l=10u stack=20
MPR pref pref vdd vdd pmos w=1u l=10u copies=11 ; 11 DAC units at 0.27 nA, 110 um2 against the DAC's 520

* divide-down mirror
MT1 itune itune vss vss nmos w=1u l=10u stack=10 ; two stacks, W/L 0.02 keeps the diode saturated at ff 70 C, 200 um2
MT2 itune itune vss vss nmos w=1u l=10u stack=10
MTO pbias itune vss vss nmos w=1u l=10u stack=40 ; Itune/8, 400 um2
MPB1 pbias pbias vdd vdd pmos w=2.2u l=10u stack=2 ; eight stacks of two tail segments, W/L of 20 tails, so Itune/160 a tail, 352 um2
MPB2 pbias pbias vdd vdd pmos w=2.2u l=10u stack=2
MPB3 pbias pbias vdd vdd pmos w=2.2u l=10u stack=2
MPB4 pbias pbias vdd vdd pmos w=2.2u l=10u stack=2
MPB5 pbias pbias vdd vdd pmos w=2.2u l=10u stack=2
MPB6 pbias pbias vdd vdd pmos w=2.2u l=10u stack=2
MPB7 pbias pbias vdd vdd pmos w=2.2u l=10u stack=2
MPB8 pbias pbias vdd vdd pmos w=2.2u l=10u stack=2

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
