* hubal_ota: PMOS-input folded form of the symmetrical cascode OTA, weak inversion
.pins inp:in inn:in out:out pbias:in nbias:in ncas:in pcas:in vdd:io vss:io

* tail
MT ts pbias vdd vdd pmos w=2.2u l=10u stack=5 ; 88 pA tail, W/L 0.044 keeps its bias diode saturated at ff 70 C, 110 um2 for gm matching

* input pair
M1 a1 inp ts ts pmos w=5u l=10u stack=2 ; 100 um2 for offset and flicker noise, any W/L works as no diode. Well on the tail, as a well at vdd leaks 20 pA into the drains at 70 C
M2 a2 inn ts ts pmos w=5u l=10u stack=2 ; matched to M1

* folding sinks
MS1 a1 nbias sl vss nmos w=0.4u l=10u stack=7 ; 0.66 of a tail, 28 um2 for matching. Their source sl rides 0.12 to 0.17 V above vss, so nbias may go below it
MS2 a2 nbias sl vss nmos w=0.4u l=10u stack=7 ; matched to MS1, mismatch only shifts offset
MSL sl nbias vss vss nmos w=1u l=0.13u stack=32 ; foot, sets both sinks' sum. Minimum-length halo segments leak about 7 pA at ff 70 C and zero Vgs, where a 10 um NMOS stack of any practical W/L leaks 40 to 80 pA. Its mismatch is common to both sinks

* folded cascodes
MC1 b1 ncas a1 vss nmos w=0.5u l=5u ; common gate, holds the sink drains near ncas
MC2 out ncas a2 vss nmos w=0.5u l=5u ; output cascode for gain

* output mirror
MM1 e1 b1 vdd vdd pmos w=0.3u l=10u stack=6 ; W/L 0.005 so the diode stays saturated, 18 um2 keeps the mirror pole near 1 kHz
MM2 e2 b1 vdd vdd pmos w=0.3u l=10u stack=6 ; matched to MM1, carries half the signal
MP1 b1 pcas e1 vdd pmos w=0.5u l=5u ; mirror cascode
MP2 out pcas e2 vdd pmos w=0.5u l=5u ; output cascode for gain
