# Comparator input gate tunnelling

The first cut of hubal_comparator used a 10u/10u input pair with its n-well at vdd, which was sized for a 0.3 mV offset sigma. In hand runs at tt 27 C, the gate on the ramp node drew about 17 pA. Almost all of that was gate-to-well tunnelling across the 0.75 V from gate to well. The lv oxide tunnels about 20 fA per um2 even at the pair's own bias, so we can't hide that much gate on r, which is charged by only 80 pA.

We tied the well to the tail node and cut the pair to 4u/4u. In the comparator bench at typical, the inn leakage is now 0.3 to 0.8 pA while the pair is off (most of the trial) and 1.7 pA once it is on. The cost is an offset sigma of about 1 mV where 0.5 mV was planned. A thick-oxide input pair would remove the conflict, but tools/schgen.py has no hv device.
