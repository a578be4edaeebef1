# Duty record at tt on the transistors

Made by `signoff sim signoff/ldo.toml model --corner tt` and then `python3 -m model.duty tt --transistors`: the first 2 cycles of each set of tt.md on the transistors, beside the model's same cycles.

| Set | Cycle | Wake, transistors (us) | Wake, model (us) | Model against transistors (%) | Lowest after wake, transistors (V) | Highest after wake, transistors (V) | Lowest after wake, model (V) | Highest after wake, model (V) | Simulation (s) |
|---|---|---|---|---|---|---|---|---|---|
| high_speed | 0 | 2.8526 | 3.1872 | 11.73 | 1.1874 | 1.2344 | 1.1699 | 1.2367 | 17.0 |
| high_speed | 1 | 2.9273 | 3.1571 | 7.85 | 1.1743 | 1.2344 | 1.1535 | 1.2367 |  |
| low_power | 0 | 3.7541 | 3.9204 | 4.43 | 1.1564 | 1.2609 | 1.169 | 1.2629 | 16.3 |
| low_power | 1 | 3.846 | 3.9269 | 2.1 | 1.1508 | 1.2609 | 1.1685 | 1.2629 |  |

Failures on the transistors: 2.
- low_power, cycle 0: left 1.15 to 1.25 V after the wake (left_at_us 21.047, lowest_v 1.1564, highest_v 1.2609)
- low_power, cycle 1: left 1.15 to 1.25 V after the wake (left_at_us 21.047, lowest_v 1.1508, highest_v 1.2609)

Failures of the model in the same cycles: 2.
- low_power, cycle 0: left 1.15 to 1.25 V after the wake (left_at_us 21.033, lowest_v 1.169, highest_v 1.2629)
- low_power, cycle 1: left 1.15 to 1.25 V after the wake (left_at_us 21.033, lowest_v 1.1685, highest_v 1.2629)
