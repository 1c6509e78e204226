# Comparator load on pref changes with pd

With the pbias pass gone, the calibration bench at fast_hot (`signoff sim signoff/hubal.toml calibration --corner fast_hot --at temp=70`, schematic) still printed a tail copy current of 105.2 pA while the search held the final code 11 and 112.2 pA after done, 6.3% apart. The search at fast_hot before that change shows why: pref, the DAC's gate line, sat at 1.19820 V while the comparator was on and at 1.19633 V after done, at the same code. 1.87 mV on a weak-inversion gate line at 70 C is about 5% of DAC current. The comparator's 30 DAC-unit PMOS gates sit on pref, and their power-down switches (MSWT, MSWB) are in their sources, so with pd high the sources float and the gates see a different channel.

At typical the same figure is 1.2 to 1.5% (87.7 against 88.8 pA). This is not fixed yet. The candidate is the comparator's power-down switches in the drains of the pref devices, so that their sources stay at vdd in both modes as the replica's tails now do.

The fix takes the comparator off pref altogether. It now has its own diode (MPC, five units) fed by one more stack of the bias block's MRO segment on the reference diode (MCO), and that branch is on in both modes, so the reference diode and pref each carry the same gates during the search and after done. A hand deck with the bias block, the DAC at code 12 and the comparator, one copy calibrating (inputs at the threshold and the ramp, pd low) and one done (inputs at vss, pd high), gave an Itune difference between the copies of 0.02% at typical, 0.007% at fast_hot and 0.004% at slow_cold, against 0.68%, 3.0% and 0.10% with the comparator on pref. The drains-switched candidate gave 0.16% and 1.0%, and a comparator left on with pd low 0.11% and 1.95%, because its tail's drain moves with the inputs. The diode costs 1.5 nA after done.
