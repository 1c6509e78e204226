# Longer comparator mirror

The model sweeps put the comparator's trip error at about 3.5 mV sigma at typical, most of it from the small NMOS mirror (two 0.15u/10u devices a side). We tried two 0.3u/20u devices a side, the same W/L with four times the area. In the comparator bench with the comparator on its own bias line, the offset at fast_hot went from 1.18 to 11.5 mV and the delay at the ramp's slope to -265 us, so the comparator switched long before its ramp reached the threshold (`signoff sim signoff/hubal.toml comparator --corner typical,slow_cold,fast_hot`). At typical and slow_cold it stayed within 0.3 mV. The change was dropped before any calibration run, and the mirror is as before. The cause at ff 70 C was not looked into.
