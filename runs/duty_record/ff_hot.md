# Duty record at ff_hot

Made by `signoff sim signoff/ldo.toml model --corner ff_hot` and then `python3 -m model.duty ff_hot`, 1000 cycles a set, en high 60.0 us of every 300.0 us.

| Set | Wake min (us) | Wake max (us) | Settled error max (mV) | Supply awake (uA) | Supply asleep (uA) | Supply whole cycle (uA) | Simulation (s) |
|---|---|---|---|---|---|---|---|
| high_speed | 1.4985 | 1.5067 | 7.861 | 1299.363 | 92.2945 | 333.678 | 29.3 |
| low_power | 1.4597 | 1.4605 | 23.937 | 275.903 | 84.3544 | 122.717 | 29.5 |

Failures: 0.
