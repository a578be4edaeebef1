# Duty record at ss_cold on the transistors

Made by `signoff sim signoff/ldo.toml model --corner ss_cold` and then `python3 -m model.duty ss_cold --transistors`: the first 2 cycles of each set of ss_cold.md on the transistors, beside the model's same cycles.

| Set | Cycle | Wake, transistors (us) | Wake, model (us) | Model against transistors (%) | Lowest after wake, transistors (V) | Highest after wake, transistors (V) | Lowest after wake, model (V) | Highest after wake, model (V) | Simulation (s) |
|---|---|---|---|---|---|---|---|---|---|
| high_speed | 0 | 3.5392 | 3.6016 | 1.76 | 1.1825 | 1.2275 | 1.1772 | 1.2298 | 17.2 |
| high_speed | 1 | 3.4478 | 3.6118 | 4.76 | 1.1819 | 1.2275 | 1.1831 | 1.2298 |  |
| low_power | 0 | 4.9427 | 5.1711 | 4.62 | 1.1554 | 1.2485 | 1.1605 | 1.2498 | 17.4 |
| low_power | 1 | 4.9137 | 5.1828 | 5.48 | 1.1519 | 1.2485 | 1.1557 | 1.2498 |  |

Failures on the transistors: 0.

Failures of the model in the same cycles: 2.
- low_power, cycle 0: wake over 5 us (wake_us 5.1711)
- low_power, cycle 1: wake over 5 us (wake_us 5.1828)
