# Duty record at tt on the transistors

Made by `signoff sim signoff/ldo.toml model --corner tt` and then `python3 -m model.duty tt --transistors`: the first 2 cycles of each set of tt.md on the transistors, beside the model's same cycles.

| Set | Cycle | Wake, transistors (us) | Wake, model (us) | Model against transistors (%) | Lowest after wake, transistors (V) | Highest after wake, transistors (V) | Lowest after wake, model (V) | Highest after wake, model (V) | Simulation (s) |
|---|---|---|---|---|---|---|---|---|---|
| high_speed | 0 | 3.04 | 3.1887 | 4.89 | 1.1702 | 1.2344 | 1.169 | 1.2367 | 14.8 |
| high_speed | 1 | 2.905 | 3.1546 | 8.59 | 1.1812 | 1.2344 | 1.1705 | 1.2367 |  |
| low_power | 0 | 3.6896 | 3.9203 | 6.25 | 1.1504 | 1.2609 | 1.1517 | 1.2629 | 14.1 |
| low_power | 1 | 3.8464 | 3.912 | 1.71 | 1.1507 | 1.2609 | 1.169 | 1.2629 |  |

Failures on the transistors: 2.
- low_power, cycle 0: left 1.15 to 1.25 V after the wake (left_at_us 21.047, lowest_v 1.1504, highest_v 1.2609)
- low_power, cycle 1: left 1.15 to 1.25 V after the wake (left_at_us 21.047, lowest_v 1.1507, highest_v 1.2609)

Failures of the model in the same cycles: 2.
- low_power, cycle 0: left 1.15 to 1.25 V after the wake (left_at_us 21.033, lowest_v 1.1517, highest_v 1.2629)
- low_power, cycle 1: left 1.15 to 1.25 V after the wake (left_at_us 21.033, lowest_v 1.169, highest_v 1.2629)
