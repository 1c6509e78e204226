# Sinks at their leakage floor

The first fold used sinks of 8 x 0.3u/10u (W/L 0.004) for 66 pA. At ff 70 C such a stack conducts about 80 pA at zero Vgs with 0.3 V across it, so nbias clamped near vss and the sinks carried 1.24 times the tail instead of 0.75. The fold current then reached 74 pA in each mirror branch, the OTA's gain fell to 52 dB, its offset to -6.3 mV, and the filter's output noise at fast_hot rose to 134.5 uVrms (`signoff sim signoff/hubal.toml noise --corner fast_hot`). The nbias follower made it worse: its own leakage at 1.2 V of Vds beat the 0.9 nA pull-down, so nbias could not drop below 19 mV.

Smaller W/L does not fix it. A sweep of stacks at ff 70 C and 0.3 V (hand runs, sg13_lv_nmos, mos_ff) gave 83 pA at zero Vgs for 8 x 0.3u/10u, 63 pA for 16 x 0.15u/10u and still 43 pA for 24 x 0.15u/10u, as the narrow-width effect lowers the threshold of narrow devices about as fast as length helps. Stacks of minimum-length segments do much better, because their halo implants raise the threshold: 40 x 1u/0.13u leaks 7 pA at ff 70 C, and 20 x 0.15u/0.13u only 3 pA. They match poorly (0.8 um2 gives a 12% current sigma), so we put one such foot under both long sinks of each OTA. The foot sets the sum and the long sinks split it, and the replica in hubal_bias copies the same structure. The ota bench now gives a sink ratio of 0.655 to 0.706 at every corner and crossing.
