# Duty record at tt

Made by `signoff sim signoff/ldo.toml model --corner tt` and then `python3 -m model.duty tt`, 1000 cycles a set, en high 60.0 us of every 300.0 us.

| Set | Wake min (us) | Wake max (us) | Settled error max (mV) | Supply awake (uA) | Supply asleep (uA) | Supply whole cycle (uA) | Simulation (s) |
|---|---|---|---|---|---|---|---|
| high_speed | 2.4072 | 2.4114 | 5.484 | 1268.197 | 0.59 | 254.11 | 31.1 |
| low_power | 2.3266 | 2.3298 | 21.102 | 269.35 | 0.4821 | 54.254 | 33.5 |

Failures: 0.
