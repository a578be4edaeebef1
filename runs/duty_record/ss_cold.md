# Duty record at ss_cold

Made by `signoff sim signoff/ldo.toml model --corner ss_cold` and then `python3 -m model.duty ss_cold`, 1000 cycles a set, en high 60.0 us of every 300.0 us.

| Set | Wake min (us) | Wake max (us) | Settled error max (mV) | Supply awake (uA) | Supply asleep (uA) | Supply whole cycle (uA) | Simulation (s) |
|---|---|---|---|---|---|---|---|
| high_speed | 3.3408 | 3.344 | 4.468 | 1239.004 | 0.3402 | 248.071 | 29.4 |
| low_power | 3.2569 | 3.2589 | 15.343 | 263.702 | 0.2403 | 52.931 | 30.5 |

Failures: 0.
