# Held operating point of one code at slow_cold

In the full CI run of the extracted core, the calibration bench at slow_cold stopped in its edge sweep at code 9: the operating point with the filter's nodes held, which converges directly at every other code, failed dynamic gmin, true gmin and source stepping, also when seeded from code 8's solution. The same deck converged with the node shunts lowered from 1e14 to 1e13 ohm (a test of the saved deck, 3 variants). The bench now retries a failed held point with 1e13 ohm shunts. Only its nodesets are used, and the circuit is then solved with the run's own shunts and checked against the held point as before. With that, `signoff sim signoff/hubal.toml calibration --corner slow_cold` runs through: code 16 against a best of 10, 9.05 and 13.14 Hz, 54.5 ms.
