* hubal_ladder: rhigh tap string for the calibration reset level, step and threshold
.pins pd:in t1:out t0:out tth:out vdd:io vss:io

* power-down switch
MPD top pd vdd vdd pmos w=5u l=10u ; about 2% of the string when on, W/L 0.5 leaks about 60 pA at ff 70 C when off

* upper leg
RTOP top t1 rhigh w=2u l=1560u ; 39 units, puts t0 at half of vdd

* step and threshold from identical units
RDV t1 t0 rhigh w=2u l=40u ; one unit, dV. 2u/40u rather than 0.5u/10u cuts the step's mismatch from 3.1% to about 0.8%, which was the largest error of the search in the model sweeps
RTH1 t0 th1 rhigh w=2u l=40u ; ten units in series, Vth = 10 dV
RTH2 th1 th2 rhigh w=2u l=40u ; unit
RTH3 th2 th3 rhigh w=2u l=40u ; unit
RTH4 th3 th4 rhigh w=2u l=40u ; unit
RTH5 th4 th5 rhigh w=2u l=40u ; unit
RTH6 th5 th6 rhigh w=2u l=40u ; unit
RTH7 th6 th7 rhigh w=2u l=40u ; unit
RTH8 th7 th8 rhigh w=2u l=40u ; unit
RTH9 th8 th9 rhigh w=2u l=40u ; unit
RTH10 th9 tth rhigh w=2u l=40u ; unit

* lower leg
RBOT tth vss rhigh w=2u l=1200u ; 30 units, 80 units in all set about 0.5 uA
