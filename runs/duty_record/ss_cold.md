# Duty record at ss_cold

Made by `signoff sim signoff/ldo.toml model --corner ss_cold` and then `python3 -m model.duty ss_cold`, 1000 cycles a set, en high 60.0 us of every 300.0 us.

| Set | Wake min (us) | Wake max (us) | Settled error max (mV) | Supply awake (uA) | Supply asleep (uA) | Supply whole cycle (uA) | Simulation (s) |
|---|---|---|---|---|---|---|---|
| high_speed | 3.0771 | 3.0836 | 4.468 | 1247.828 | 0.2821 | 249.789 | 29.8 |
| low_power | 2.9929 | 2.9972 | 15.343 | 266.009 | 0.2337 | 53.387 | 30.6 |

Failures: 0.
