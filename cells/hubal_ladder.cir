* hubal_ladder: rhigh tap string for the calibration reset level, step and threshold
.pins pd:in t1:out t0:out tth:out vdd:io vss:io

* power-down switch
MPD top pd vdd vdd pmos w=5u l=10u ; about 2% of the string when on, W/L 0.5 leaks about 60 pA at ff 70 C when off

* upper leg
RTOP top t1 rhigh w=0.5u l=390u ; 39 units, puts t0 at half of vdd

* step and threshold from identical units
RDV t1 t0 rhigh w=0.5u l=10u ; one unit, dV
RTH1 t0 th1 rhigh w=0.5u l=10u ; ten units in series, Vth = 10 dV
RTH2 th1 th2 rhigh w=0.5u l=10u ; unit
RTH3 th2 th3 rhigh w=0.5u l=10u ; unit
RTH4 th3 th4 rhigh w=0.5u l=10u ; unit
RTH5 th4 th5 rhigh w=0.5u l=10u ; unit
RTH6 th5 th6 rhigh w=0.5u l=10u ; unit
RTH7 th6 th7 rhigh w=0.5u l=10u ; unit
RTH8 th7 th8 rhigh w=0.5u l=10u ; unit
RTH9 th8 th9 rhigh w=0.5u l=10u ; unit
RTH10 th9 tth rhigh w=0.5u l=10u ; unit

* lower leg
RBOT tth vss rhigh w=0.5u l=300u ; 30 units, 80 units in all set about 0.5 uA
