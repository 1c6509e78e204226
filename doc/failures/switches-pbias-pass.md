# Replica tail bias pass

In the first calibration run at typical the search ended at code 31 while the best code was 10. The replica's tail line pbr stayed at 1.1 to 1.2 V for the whole search, so the replica OTAs had almost no tail current and the ramp never reached the threshold. The pass device from pbias to pbr was an NMOS with its gate at vdd, and pbias sits within 0.2 V of vdd, so the NMOS had 0.2 V of gate drive. It is now a long PMOS with its gate on pd, which is fully on during calibration and leaks under 2 pA into pbias at zero Vgs when off.
