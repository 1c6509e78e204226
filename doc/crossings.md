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

| Corner | Step | Threshold | Ratio |
|---|---|---|---|
| ss_high_supply | 16.40 mV | 164.0 mV | 10.00 |
| ff_low_supply | 13.26 mV | 132.6 mV | 10.00 |
| ss_bcs_passives | 13.32 mV | 133.2 mV | 10.00 |
| ff_wcs_passives | 16.35 mV | 163.5 mV | 10.00 |

These are from the ladder with 2u/40u units. With the first 0.5u/10u units the ladder drew 0.38 to 0.61 uA when on and leaked up to 65.5 pA when off at ff 70 C, and the steps were within 1% of the figures above.

## Comparator

The comparator now takes its bias from its own diode on the reference (doc/design.md, Comparator). Every figure is from `signoff sim tools/crossings.toml comparator ladder --corner ss_high_supply,ff_low_supply,ss_bcs_passives,ff_wcs_passives -j 2` with the drawn DAC.

| Corner | Offset | Hysteresis | Delay at the ramp's slope | Supply on | Supply after done |
|---|---|---|---|---|---|
| ss_high_supply | 0.04 mV | 1.13 mV | 20.4 us | 8.4 nA | 1.5 nA |
| ff_low_supply | 1.10 mV | 1.68 mV | 7.6 us | 27 nA | 1.6 nA |
| ss_bcs_passives | 0.03 mV | 1.08 mV | 20.0 us | 8.0 nA | 1.5 nA |
| ff_wcs_passives | 1.18 mV | 1.61 mV | 3.7 us | 195 nA | 1.7 nA |

The comparator first did not finish at either ss crossing, because its bench tightened abstol below the header's (doc/failures, comparator bench stalled by its own abstol). On pref, before its own bias line, it read a delay of -5.8 us at ff_low_supply, so it switched before its ramp crossed the threshold. With its own diode every delay is positive.

## Replica switches

The replica's sink pull-down once leaked about 0.55 nA from nbias at ff 70 C while calibrating, against a 2 nA pull-down on that line; the first figure of the switches bench, about 2.2 nA at the ff crossings, summed four instances, and the bench now gives each instance its own source. MND's foot is now lifted to vdd while calibrating, so nbr is the low end of its off stack (Design notes, Calibration). The load on nbias while calibrating, one instance (`signoff sim tools/crossings.toml switches`, schematic, hand run at commit 5d1e27f; negative is into nbias):

| Corner | typical | slow_cold | fast_hot | ss_high_supply | ff_low_supply | ss_bcs_passives | ff_wcs_passives |
|---|---|---|---|---|---|---|---|
| Load on nbias | -3.3 pA | -0.3 pA | -61.2 pA | -1.5 pA | -40.8 pA | -0.3 pA | -61.2 pA |

A halo stack and MND's source on pdn were tried first and not kept (doc/failures, replica sink pull-down leaked from nbias).

## Calibration

The whole IP's search at the two crossings where the ladder's step is largest and smallest, with the drawn OTA and DAC, the ladder of 2u/40u units and CR at 3.75 pF (`signoff sim tools/crossings.toml calibration --corner ss_high_supply,ff_low_supply -j 6`, at commit c51b564). The bench's hot and cold rows also ran each crossing at 0 and 70 C:

| Corner | Temperature | Time | Code | Best code | Error | Low edge | High edge | Tail, search against use |
|---|---|---|---|---|---|---|---|---|
| ss_high_supply | 0 C | 54.521 ms | 9 | 9 | 0 LSB | 8.15 Hz | 11.86 Hz | -0.01% |
| ss_high_supply | 70 C | 54.521 ms | 25 | 25 | 0 LSB | 8.08 Hz | 11.73 Hz | -0.03% |
| ff_low_supply | 0 C | 54.521 ms | 6 | 6 | 0 LSB | 8.08 Hz | 11.94 Hz | -0.24% |
| ff_low_supply | 70 C | 54.521 ms | 17 | 18 | 1 LSB | 7.91 Hz | 11.81 Hz | -0.39% |

Every point is within the one LSB allowed. With CR at 3.70 pF the search at ff, 1.08 V and 70 C had ended at code 16, two codes low, because the search truncates and sat about 0.6 LSB low on average; CR was raised to 3.75 pF (doc/failures, search two codes low at ff, 1.08 V and 70 C).

## Not run

The plot of the first trial's ramp at fast_hot (R9) is made from the calibration bench of the full CI run (the datasheet's plots), not from a hand run.
