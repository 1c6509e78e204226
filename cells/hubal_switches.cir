* hubal_switches: reset, flip, swap and power-down switches of the calibration replica
.pins rst:in rstn:in conn:in connn:in flp:in flpn:in swp:in swpn:in pd:in pdn:in r:io ca:io cb:io t0:io t1:io ra:io rb:io nbias:in nbr:out vdd:io vss:io

* reset, r to t0
MRN r rst t0 vss nmos w=0.15u l=0.13u ; minimum size, an on NMOS of 0.15u/0.5u tunnels 5 pA from its gate into the channel, at 0.13u only 50 fA
MRP r rstn t0 vdd pmos w=0.15u l=0.13u ; small gates for little charge injection

* connect, CR to the inner nodes
MCAN ca conn ai vss nmos w=0.15u l=0.13u ; opens both plates with conn low
MCAP ca connn ai vdd pmos w=0.15u l=0.13u ; pairs with MCAN
MCBN cb conn bi vss nmos w=0.15u l=0.13u ; opens both plates with conn low
MCBP cb connn bi vdd pmos w=0.15u l=0.13u ; pairs with MCBN

* flip, ca plate
MFA0N ai flpn r vss nmos w=0.15u l=0.13u ; ca to r with flp low
MFA0P ai flp r vdd pmos w=0.15u l=0.13u ; pairs with MFA0N
MFA1N ai flp t0 vss nmos w=0.15u l=0.13u ; ca to t0 with flp high
MFA1P ai flpn t0 vdd pmos w=0.15u l=0.13u ; pairs with MFA1N

* flip, cb plate
MFB0N bi flpn t0 vss nmos w=0.15u l=0.13u ; cb to t0 with flp low
MFB0P bi flp t0 vdd pmos w=0.15u l=0.13u ; pairs with MFB0N
MFB1N bi flp r vss nmos w=0.15u l=0.13u ; cb to r with flp high
MFB1P bi flpn r vdd pmos w=0.15u l=0.13u ; pairs with MFB1N

* swap, replica inputs
MSA0N ra swpn t1 vss nmos w=0.15u l=0.13u ; ra to t1 with swp low
MSA0P ra swp t1 vdd pmos w=0.15u l=0.13u ; pairs with MSA0N
MSA1N ra swp t0 vss nmos w=0.15u l=0.13u ; ra to t0 with swp high
MSA1P ra swpn t0 vdd pmos w=0.15u l=0.13u ; pairs with MSA1N
MSB0N rb swpn t0 vss nmos w=0.15u l=0.13u ; rb to t0 with swp low
MSB0P rb swp t0 vdd pmos w=0.15u l=0.13u ; pairs with MSB0N
MSB1N rb swp t1 vss nmos w=0.15u l=0.13u ; rb to t1 with swp high
MSB1P rb swpn t1 vdd pmos w=0.15u l=0.13u ; pairs with MSB1N

* sink bias of the replica
* The replica's tails stay on pbias in both modes, so pbias sees the same gates. Cutting the sinks
* here starves the tails once pd is high.
MNB1 nbr pdn nm vss nmos w=0.15u l=0.13u stack=4 ; NMOS pass, as nbias sits too close to vss for a PMOS. Short, as a long one tunnels nA from its gate into nbias
MNB2 nm pdn nbias vss nmos w=0.15u l=0.13u ; sees negative Vgs when off and sets the leakage into nbias
MNM nm pdn vdd vdd pmos w=0.15u l=10u stack=2 ; lifts nm with pd high, so MNB2 is held off by nbias itself rather than at zero Vgs
MND nbr pd nd vss nmos w=0.15u l=2u stack=3 ; pull-down with pd high, with MNE four segments as before: short, because an on NMOS of 10u tunnels nA from its gate and lifts nbr. With pd low nd sits at vdd, so nbr is its low end and its Vgs is -V(nbr), not zero
MNE nd pd vss vss nmos w=0.15u l=2u ; foot of the pull-down; with pd low it leaks from vdd through MNP, not from nbias
MNP nd pd vdd vdd pmos w=0.15u l=10u stack=2 ; lifts nd to vdd with pd low, as MNM lifts nm; long, as MNM, to keep its off leakage small with pd high
