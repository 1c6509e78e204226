# Leakage of the kit-cell netlist

A first leakage deck clocked the transistor netlist at 1 MHz through a whole search to reach the done state. It covered only 13.5 us in three minutes of CPU time and then stopped with "timestep too small" at an internal inverter node. The next deck held the logic after one reset pulse, which is not the state the IP sits in after calibration (cal_en high, done 1, synchronisers full, a calibrated code). Clocking the netlist through a search at 100 and 500 kHz again stopped with "timestep too small" at flip-flop outputs near the first clock edges, with every solver setting tried (gear and trap, abstol 1e-12, no rshunt, maximum steps of 1 ns to 1 us).

The deck now loads the done state directly. An Icarus run of hubal_cal.sv through one search (comparator low, so the code ends at 31) prints every register, and benches/logic_leak.py maps each to its flip-flop in the synthesised netlist, through the inverter that follows it where synthesis stored the complement. The slave and master nodes and the local clock phases of each flip-flop get that state as `.ic` values, solved as an operating point without uic. A start from uic at zero elsewhere flipped one latch in the first 12 ps at ff 70 C (code 27 instead of 31), and a `.nodeset` was lost in gmin stepping (code 28). The bench checks the netlist's outputs against the RTL's code, done and pd before it reports a current. Two 1 MHz clock periods then give the charge per period, scaled to 4.096 kHz for the clock-running figure (`signoff sim signoff/hubal.toml logic_leak --corner typical`: 19.4 nA stopped, 72.1 nA with the clock running at 100 ns edges, schematic).
