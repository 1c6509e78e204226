# NMOS diodes at tens of picoamps

The first OTA was the symmetrical cascode OTA of the reference paper, with an NMOS pair, PMOS diode loads and an NMOS mirror into the output. In a hand DC run at tt 27 C its bias diode sat at 3 mV and the tail carried 1.2 nA instead of 100 pA a side, and the output mirror was equally off. The kit's long sg13_lv_nmos conducts about 0.9 nA per square at zero Vgs (13 nA at ff 70 C) because of its halo implants, so an NMOS diode below about 1 nA sits at Vgs = Vds of a few mV, deep in triode, and a saturated copy of it carries several times its current. No practical W/L fixes this, as a diode at 44 pA would need W/L near 0.0002 at ff 70 C.

We moved to a PMOS-input folded form of the symmetrical cascode OTA. Its only mirror is PMOS, whose diode stays saturated with W/L of 0.005 to 0.05. The NMOS devices are the folding sinks, on a gate line that hubal_bias sets with a replica and a follower loop instead of a diode, and the cascodes, which need no diode. The ota bench at typical gives 1.41 nS with 72 dB of gain.
