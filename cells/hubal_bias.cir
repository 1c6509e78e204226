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
MRF1 replica pbias vdd vdd pmos w=1.45u l=10u stack=5 ; 0.66 to 0.7 of a tail, the sinks' share
MRF2 replica pbias vdd vdd pmos w=1.45u l=10u stack=5 ; the second sink's share
MRS1 replica nbias rsl vss nmos w=0.4u l=10u stack=7 ; copy of the OTA sinks and their foot
MRS2 replica nbias rsl vss nmos w=0.4u l=10u stack=7
MRL rsl nbias vss vss nmos w=1u l=0.13u stack=32
MF vdd replica nbias vss nmos w=0.3u l=10u stack=8 ; follower, 24 um2 so its gate takes about 1 pA
MPD nbias iref vss vss nmos w=0.5u l=10u stack=15 ; 2 nA pull-down at a fifth of the reference diode's W/L, sets the follower pole against the sink gates
CC replica vss cmim w=20u l=20u ; 0.6 pF dominant pole, unity gain near 0.8 kHz against the follower pole near 2.4 kHz at ff 70 C

* ncas
MNF ncas pbias vdd vdd pmos w=2.2u l=10u stack=5 ; one tail current
MNC ncas vss vss vdd pmos w=1u l=10u ; one PMOS Vsg above vss

* pcas
MPCT pcas_top pcas vdd vdd pmos w=1.2u l=10u stack=10 ; 1/50 of the cascode copy, so pcas_top sits 4 UT below vdd
MPCC pcas pcas pcas_top vdd pmos w=3u l=5u ; six OTA mirror cascodes in parallel at about eight times the mirror current, its source tracks the mirror drains
MPCK1 pcas nbias psl vss nmos w=0.4u l=10u stack=7 ; copy of the OTA sinks and their foot
MPCK2 pcas nbias psl vss nmos w=0.4u l=10u stack=7
MPCL psl nbias vss vss nmos w=1u l=0.13u stack=32

* decoupling
CPREF pref vdd cmim w=36u l=36u ; 2 pF holds the DAC gate line when the comparator switches during a trial
CIREF iref vss cmim w=26u l=26u ; 1 pF, the same for the reference diode
