* hubal_ota: PMOS-input folded form of the symmetrical cascode OTA, weak inversion
.pins inp:in inn:in out:out pbias:in nbias:in ncas:in pcas:in vdd:io vss:io

* tail
MT ts pbias vdd vdd pmos w=2.2u l=10u stack=5 ; 88 pA tail, W/L 0.044 keeps its bias diode saturated at ff 70 C, 110 um2 for gm matching

* input pair
M1 a1 inp ts ts pmos w=10u l=10u ; 100 um2 for offset and flicker noise, any W/L works as no diode. Well on the tail, as a well at vdd leaks 20 pA into the drains at 70 C
M2 a2 inn ts ts pmos w=10u l=10u ; matched to M1

* folding sinks
MS1 a1 nbias vss vss nmos w=0.3u l=10u stack=8 ; 66 pA, long NMOS leaks 1 nA per square at zero Vgs, so W/L 0.004
MS2 a2 nbias vss vss nmos w=0.3u l=10u stack=8 ; matched to MS1, mismatch only shifts offset

* folded cascodes
MC1 b1 ncas a1 vss nmos w=0.5u l=5u ; common gate, holds the sink drains near ncas
MC2 out ncas a2 vss nmos w=0.5u l=5u ; output cascode for gain

* output mirror
MM1 e1 b1 vdd vdd pmos w=0.4u l=10u stack=8 ; 22 pA, W/L 0.005 so the diode stays saturated, 32 um2
MM2 e2 b1 vdd vdd pmos w=0.4u l=10u stack=8 ; matched to MM1, carries half the signal
MP1 b1 pcas e1 vdd pmos w=0.5u l=5u ; mirror cascode
MP2 out pcas e2 vdd pmos w=0.5u l=5u ; output cascode for gain
