* hubal_dac: 5-bit binary-weighted current-steering DAC, 40 base units always on
.pins d0:in d1:in d2:in d3:in d4:in d0n:in d1n:in d2n:in d3n:in d4n:in pref:in iout:out vdd:io vss:io

* base units
MB iout pref vdd vdd pmos w=1u l=10u copies=40 ; 0.27 nA a unit, 10 um2 for about 2% matching

* bit 0
MU0 steer0 pref vdd vdd pmos w=1u l=10u ; one unit
MS0 iout d0n steer0 vdd pmos w=0.15u l=0.5u ; minimum width, off leakage is gate-drain tunnelling per width
MD0 vss d0 steer0 vdd pmos w=0.15u l=0.5u ; dump, same device as MS0

* bit 1
MU1 steer1 pref vdd vdd pmos w=1u l=10u copies=2 ; 2 units
MS1 iout d1n steer1 vdd pmos w=0.15u l=0.5u ; as MS0
MD1 vss d1 steer1 vdd pmos w=0.15u l=0.5u ; as MD0

* bit 2
MU2 steer2 pref vdd vdd pmos w=1u l=10u copies=4 ; 4 units
MS2 iout d2n steer2 vdd pmos w=0.15u l=0.5u ; as MS0
MD2 vss d2 steer2 vdd pmos w=0.15u l=0.5u ; as MD0

* bit 3
MU3 steer3 pref vdd vdd pmos w=1u l=10u copies=8 ; 8 units
MS3 iout d3n steer3 vdd pmos w=0.15u l=0.5u ; as MS0
MD3 vss d3 steer3 vdd pmos w=0.15u l=0.5u ; as MD0

* bit 4
MU4 steer4 pref vdd vdd pmos w=1u l=10u copies=16 ; 16 units
MS4 iout d4n steer4 vdd pmos w=0.15u l=0.5u ; as MS0
MD4 vss d4 steer4 vdd pmos w=0.15u l=0.5u ; as MD0
