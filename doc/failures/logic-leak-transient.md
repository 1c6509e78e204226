# Leakage of the kit-cell netlist

A first leakage deck clocked the transistor netlist at 1 MHz through a whole search to reach the done state. It ran for almost three minutes of CPU time, covered only 13.5 us and then stopped with "timestep too small" at an internal inverter node. The deck now applies one reset pulse, holds every input static and averages the supply current from 40 to 60 us, which takes about 20 s. The reset state differs from the done state only in the contents of a few flip-flops.
