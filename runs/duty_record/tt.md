# Duty record at tt

Made by `signoff sim signoff/ldo.toml model --corner tt` and then `python3 -m model.duty tt`, 1000 cycles a set, en high 60.0 us of every 300.0 us.

| Set | Wake min (us) | Wake max (us) | Settled error max (mV) | Supply awake (uA) | Supply asleep (uA) | Supply whole cycle (uA) | Simulation (s) |
|---|---|---|---|---|---|---|---|
| high_speed | 2.1971 | 2.2033 | 5.484 | 1275.393 | 0.5376 | 255.507 | 28.9 |
| low_power | 2.1123 | 2.1171 | 21.102 | 271.145 | 0.4755 | 54.608 | 28.8 |

Failures: 0.
