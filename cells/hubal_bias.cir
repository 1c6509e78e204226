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
MRF1 replica pbias vdd vdd pmos w=1.45u l=10u stack=5 ; 0.66 to 0.7 of a tail, the sinks' share
MRF2 replica pbias vdd vdd pmos w=1.45u l=10u stack=5 ; the second sink's share
MRS1 replica nbias rsl vss nmos w=0.4u l=10u stack=7 ; copy of the OTA sinks and their foot
MRS2 replica nbias rsl vss nmos w=0.4u l=10u stack=7
MRL rsl nbias vss vss nmos w=1u l=0.13u stack=32
MF vdd replica nbias vss nmos w=0.3u l=10u stack=8 ; follower, 24 um2 so its gate takes about 1 pA
MPD nbias iref vss vss nmos w=0.5u l=10u stack=15 ; 2 nA pull-down at a fifth of the reference diode's W/L, sets the follower pole against the sink gates
CC replica vdd cmim w=20u l=20u ; 0.6 pF dominant pole, unity gain near 0.8 kHz against the follower pole near 2.4 kHz at ff 70 C. To vdd, so the supply ramp lifts the replica node and nbias is up within the ramp; to vss it charged at the replica current and nbias took 5 ms to rise at slow_cold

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
CPREF pref vdd cmim w=36u l=36u ; 2 pF on the DAC gate line against kickback from the code switches
CIREF iref vss cmim w=26u l=26u ; 1 pF, the same for the reference diode
