# Section edges at slow_cold without an operating point

The calibration bench at slow_cold (`signoff sim signoff/hubal.toml calibration --corner slow_cold --at temp=0`, schematic) found code 12 in 54.52 ms, and then its first small-signal deck failed. From the held operating point at code 12, every altered code fell back to a transient operating point, and one ended in "Transient op failed, timestep too small" with every node at nan and ngspice naming iref. The edges at slow_cold are therefore not measured for the current schematic. The failure lies in solving hubal_top at a new code from the nodesets of code 12, not in the search.
