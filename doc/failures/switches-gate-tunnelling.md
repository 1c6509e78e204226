# Switch gate tunnelling

In the first switches bench at typical, the on NMOS switches (0.15u/0.5u) put 5 pA into r. The long NMOS pass on nbias (0.15u/10u stack) put about 5 nA per cell into nbias and lifted nbr 3 mV above it. The long pull-down on nbr also lifted nbr about 2 mV in power-down. The off devices were not the cause, as they leak only fA. The current was gate tunnelling of the on NMOS devices, which have 0.75 to 1.2 V from gate to channel.

At 0.13u length, the same on NMOS tunnels about 50 fA. We moved every switch and the nbias pass to 0.15u/0.13u and the nbr pull-down to 0.15u/2u. A pull-up that lifted the pull-down's inner node to vdd was removed, because it fed nA into nbr the same way. r now sees 0.14 pA at typical and 1.7 pA at fast_hot.
