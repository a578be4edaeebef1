# Duty record at ff_hot

Made by `signoff sim signoff/ldo.toml model --corner ff_hot` and then `python3 -m model.duty ff_hot`, 1000 cycles a set, en high 60.0 us of every 300.0 us.

| Set | Wake min (us) | Wake max (us) | Settled error max (mV) | Supply awake (uA) | Supply asleep (uA) | Supply whole cycle (uA) | Simulation (s) |
|---|---|---|---|---|---|---|---|
| high_speed | 1.6685 | 1.6747 | 7.861 | 1294.035 | 92.3431 | 332.651 | 31.4 |
| low_power | 1.6285 | 1.6294 | 23.937 | 274.952 | 84.3609 | 122.532 | 30.4 |

Failures: 0.
