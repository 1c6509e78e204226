# Crossings of the ranges

The sign-off corners put the slow process with the low supply and the cold end, and the fast process with the high supply and the hot end. A block can still fail where the ranges cross the other way, so each block's shortest bench was run once, outside CI, at four more points. They are defined in tools/crossings.toml, which includes signoff/hubal.toml and adds the corners:

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_high_supply | ss | 1.32 V | 0 C | wcs |
| ff_low_supply | ff | 1.08 V | 70 C | bcs |
| ss_bcs_passives | ss | 1.08 V | 0 C | bcs |
| ff_wcs_passives | ff | 1.32 V | 70 C | wcs |

Every figure below is from the schematic of each block (the OTA and the DAC not yet extracted), made by

```
signoff sim tools/crossings.toml ota bias dac comparator ladder switches \
    --corner ss_high_supply,ff_low_supply,ss_bcs_passives,ff_wcs_passives -j 2
```

## OTA (ota bench)

| Corner | Tail | Sinks / tail | Mirror / tail | gm | Gain | Offset, buffer / held |
|---|---|---|---|---|---|---|
| ss_high_supply | 89.5 pA | 0.660 | 0.164 | 1.56 nS | 86.8 dB | 0.06 / -0.07 mV |
| ff_low_supply | 93.6 pA | 0.683 | 0.164 | 1.12 nS | 54.1 dB | -0.65 / 0.66 mV |
| ss_bcs_passives | 89.0 pA | 0.660 | 0.164 | 1.52 nS | 85.3 dB | 0.10 / -0.06 mV |
| ff_wcs_passives | 97.1 pA | 0.708 | 0.185 | 1.15 nS | 52.8 dB | -0.52 / 1.34 mV |

The fold keeps its ratios at every crossing, and its operating-point check passed at each.

## Bias chain and DAC (bias and dac benches)

| Corner | Divide ratio, code 12 | Tail | Itune | Settling left after 1 ms | DAC at codes 0 / 12 / 31 (70 C) | Off-switch leakage (70 C) |
|---|---|---|---|---|---|---|
| ss_high_supply | 0.988 | 88.4 pA | 14.33 nA | 0.017% | 11.03 / 14.33 / 19.55 nA | 0.009 LSB |
| ff_low_supply | 0.958 | 89.7 pA | 14.99 nA | 0.003% | 11.52 / 14.95 / 20.38 nA | 0.021 LSB |
| ss_bcs_passives | 0.985 | 87.9 pA | 14.27 nA | 0.003% | 10.99 / 14.28 / 19.49 nA | 0.005 LSB |
| ff_wcs_passives | 0.974 | 94.1 pA | 15.46 nA | 0.013% | 11.86 / 15.39 / 20.96 nA | 0.035 LSB |

## Ladder (ladder bench)

| Corner | Step | Threshold | Ratio | Current on | Leakage off |
|---|---|---|---|---|---|
| ss_high_supply | 16.50 mV | 165.0 mV | 10.00 | 0.38 uA | 1.3 pA |
| ff_low_supply | 13.40 mV | 134.0 mV | 10.00 | 0.61 uA | 51.9 pA |
| ss_bcs_passives | 13.46 mV | 134.6 mV | 10.00 | 0.51 uA | 0.09 pA |
| ff_wcs_passives | 16.45 mV | 164.5 mV | 10.00 | 0.46 uA | 65.5 pA |

## Comparator and switches

| Corner | Comparator offset | Hysteresis | Supply on | Load on nbias while calibrating / after done |
|---|---|---|---|---|
| ss_high_supply | not measured | not measured | not measured | -5.5 / 0.0 pA |
| ff_low_supply | 1.61 mV | 1.49 mV | 34 nA | 2236 / -14 pA |
| ss_bcs_passives | not measured | not measured | not measured | -0.7 / 0.0 pA |
| ff_wcs_passives | 1.08 mV | 1.40 mV | 189 nA | 2155 / -16 pA |

Three cases fail or give no valid figure, and are listed in signoff/pending:

- The comparator bench did not finish at either ss crossing: ngspice was still running after 30 minutes, where it takes seconds at slow_cold. Its cause has not been found yet.
- At ff 70 C the replica's on sink switches (MNB1, MNB2) pass about 2.2 nA from their gates into nbias while calibrating, against a 2 nA pull-down on that line. The sinks set only the fold current and the offset, but the shift is larger than the line's own bias current.
- The comparator bench read a delay of -5.8 us at ff_low_supply: the comparator switched before its ramp crossed the threshold, so that figure is not valid there.

## Not run

The calibration search at ss_high_supply and ff_low_supply, the R2 hand runs at ff 1.08 V 70 C and ss 1.32 V 0 C, and the plot of the first trial's ramp at fast_hot (R9) were not run, so they stay listed in signoff/pending under crossing_hand_runs.
