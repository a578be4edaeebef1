# Duty record at ss_cold on the transistors

Made by `signoff sim signoff/ldo.toml model --corner ss_cold` and then `python3 -m model.duty ss_cold --transistors`: the first 2 cycles of each set of ss_cold.md on the transistors, beside the model's same cycles.

| Set | Cycle | Wake, transistors (us) | Wake, model (us) | Model against transistors (%) | Lowest after wake, transistors (V) | Highest after wake, transistors (V) | Lowest after wake, model (V) | Highest after wake, model (V) | Simulation (s) |
|---|---|---|---|---|---|---|---|---|---|
| high_speed | 0 | 3.8313 | 3.6045 | -5.92 | 1.16 | 1.2275 | 1.1819 | 1.2298 | 14.2 |
| high_speed | 1 | 3.3628 | 3.5425 | 5.34 | 1.156 | 1.2275 | 1.1751 | 1.2298 |  |
| low_power | 0 | 5.0982 | 5.1712 | 1.43 | 1.1541 | 1.2485 | 1.16 | 1.2498 | 13.4 |
| low_power | 1 | 5.0477 | 5.1829 | 2.68 | 1.1584 | 1.2485 | 1.1631 | 1.2498 |  |

Failures on the transistors: 2.
- low_power, cycle 0: wake over 5 us (wake_us 5.0982)
- low_power, cycle 1: wake over 5 us (wake_us 5.0477)

Failures of the model in the same cycles: 2.
- low_power, cycle 0: wake over 5 us (wake_us 5.1712)
- low_power, cycle 1: wake over 5 us (wake_us 5.1829)
