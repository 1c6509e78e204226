* hubal_comparator: two-stage continuous-time comparator with power-down and output clamp
.pins inp:in inn:in pd:in iref:in out:out vdd:io vss:io

* own bias line from the reference diode
* Its gates once sat on pref and loaded the DAC's line differently with pd high and low, which moved Itune
* by 3% between the search and use at ff 70 C. The own diode stays on in both modes.
MCO pc iref vss vss nmos w=0.5u l=10u stack=20 ; one of the bias block's MRO stacks, 0.15 of iref
MPC pc pc vdd vdd pmos w=1u l=10u copies=5 ; 5 DAC units, so 0.3 nA a unit

* tail
MSWT st pd vdd vdd pmos w=0.5u l=10u ; off with pd high. One device, as the inner node of a stack floats once it is off and stalls the transient
MT ts pc st vdd pmos w=1u l=10u copies=20 ; 20 units, 6 nA

* input pair
M1 x1 inp ts ts pmos w=4u l=4u ; gate tunnelling of about 20 fA per um2 on the ramp node limits the area, 16 um2 gives 0.8 mV sigma. Well on the tail, as a well at vdd tunnels ten times more
M2 x2 inn ts ts pmos w=4u l=4u ; matched to M1, gate is the ramp node

* mirror load
ML1 x1 x1 vss vss nmos w=0.15u l=10u copies=2 ; no stack, as the inner nodes of a stack float at a full decision and stall the transient. Leaks about 0.4 nA at ff 70 C, and the mirror is exact at balance anyway
ML2 x2 x1 vss vss nmos w=0.15u l=10u copies=2 ; matched to ML1

* keep-alive
MK1 x1 pc st vdd pmos w=1u l=10u ; one unit into each mirror side, so neither side turns fully off at a full decision
MK2 x2 pc st vdd pmos w=1u l=10u ; matched to MK1, their mismatch adds 0.1 mV of offset

* second stage
MSWB sb pd vdd vdd pmos w=0.5u l=10u ; off with pd high, one device as MSWT
MB y pc sb vdd pmos w=1u l=10u copies=8 ; 8 units, 2.4 nA. At ff 70 C MN already sinks about 1.1 nA with x2 at its floor and about 4 nA at balance, and 8 units sit between the two
MN y x2 vss vss nmos w=0.15u l=10u ; one device, as an off stack floats before each decision. W/L 0.015 is the smallest single device and still leaks about 1.1 nA at ff 70 C with x2 at its floor

* output NOR with pd clamp
MO1 o1 pd vdd vdd pmos w=0.3u l=10u ; cuts the pull-up with pd high, long as it leaks at zero Vgs
MO2 out y o1 vdd pmos w=0.3u l=2u ; inverts y
MO3 out y vss vss nmos w=0.3u l=2u ; inverts y
MO4 out pd vss vss nmos w=0.3u l=1u ; holds out at vss with pd high
