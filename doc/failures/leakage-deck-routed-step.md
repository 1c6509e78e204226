# Leakage deck on the routed netlist

With the flow's routed netlist in place of the synthesised one, the logic_leak deck stopped with "timestep too small" at the flip-flops' first clock edges, at a largest step of 10 ns (typical) and of 5 ns (slow_cold). The routed clock tree drives the flops from one buffer with sharp edges, where before the slow test edge reached the 25 flops directly. A higher iteration limit and a looser abstol did not help. The largest step is now 2 ns, which runs at every corner and makes each run take about 4.5 minutes instead of 1.5, inside top as well.
