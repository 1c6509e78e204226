# DAC switch leakage

The first cut of hubal_dac steered each bit through 1u/1u PMOS switches with m=2^k, so that every steering node sat at the same voltage. In a hand run at 70 C with the iout switches' drains split onto their own probe node, the off switches put 73 pA into iout at code 0 at tt and 193 pA at ff (0.26 and 0.61 LSB, against the limit of 0.1 LSB). With the gate at vdd the channel is far off, and the current is gate-drain tunnelling and drain junction leakage, both of which scale with width. Length does nothing here, because a 0.15u switch leaks the same at L = 0.13u and 0.5u. The DAC now has one 0.15u/0.5u switch per bit on each side, which leaks 1.5 pA at tt and 3.9 pA at ff (0.005 and 0.012 LSB). The unequal steering-node voltages that this leaves change a unit's current by 0.2% at most.
