# Mismatch of the shared bias chain

In the first full mismatch run (`signoff sim signoff/hubal.toml mismatch --samples 20 -j 2`, typical, schematic) the lower edge spread from -5.7 to +10.7% and the upper from -7.5 to +8.6%, with one sample outside the 10% limit. The two edges moved together (correlation 0.86, common sigma 3.66%, differential sigma 1.03%), which pointed at the one chain that feeds every tail. With mismatch only in hubal_bias and hubal_dac, the tail current spread by 3.3% (60 seeded hand runs of the chain alone, the tail read by a copy without mismatch): 2.6% from the Itune diode MT against MTO (a 10 um2 diode), 2.0% from MR against MRO (15 um2), 1.0% from MPR against the DAC units and 0.7% from MPB. In weak inversion 1 mV of threshold is 3% of current, so these small diodes were far too small for a line that no calibration in a mismatch run corrects. MPR and MPB were also drawn with m=5 and m=4, which the kit models as one device with one draw.

The chain now has 200 to 400 um2 in each NMOS diode and copy and 110 and 352 um2 in the PMOS diodes, every copy its own instance, and the tail spread of the same hand runs (120 samples) fell to 1.33%. Widening the devices would have been the short way to that area, but a DC hand run of single 10 um segments showed that it breaks the ratios: at tt 27 C and the same Vgs an NMOS of 2.5 um width conducts 8% more per um of width than one of 0.5 um, and a PMOS of 2.2 um 10% less than one of 1 um. Every ratio in the chain is therefore set by numbers of identical segments in series and in parallel.
