# Duty record at ff_hot on the transistors

Made by `signoff sim signoff/ldo.toml model --corner ff_hot` and then `python3 -m model.duty ff_hot --transistors`: the first 2 cycles of each set of ff_hot.md on the transistors, beside the model's same cycles.

| Set | Cycle | Wake, transistors (us) | Wake, model (us) | Model against transistors (%) | Lowest after wake, transistors (V) | Highest after wake, transistors (V) | Lowest after wake, model (V) | Highest after wake, model (V) | Simulation (s) |
|---|---|---|---|---|---|---|---|---|---|
| high_speed | 0 | 2.3921 | 2.3771 | -0.63 | 1.167 | 1.2397 | 1.173 | 1.2414 | 18.4 |
| high_speed | 1 | 2.1201 | 2.3721 | 11.89 | 1.1717 | 1.2397 | 1.1782 | 1.2414 |  |
| low_power | 0 | 2.8853 | 2.9722 | 3.01 | 1.1606 | 1.2687 | 1.1526 | 1.2711 | 17.0 |
| low_power | 1 | 2.8987 | 2.9837 | 2.93 | 1.1806 | 1.2687 | 1.1517 | 1.2711 |  |

Failures on the transistors: 2.
- low_power, cycle 0: left 1.15 to 1.25 V after the wake (left_at_us 20.95, lowest_v 1.1606, highest_v 1.2687)
- low_power, cycle 1: left 1.15 to 1.25 V after the wake (left_at_us 20.95, lowest_v 1.1806, highest_v 1.2687)

Failures of the model in the same cycles: 2.
- low_power, cycle 0: left 1.15 to 1.25 V after the wake (left_at_us 20.944, lowest_v 1.1526, highest_v 1.2711)
- low_power, cycle 1: left 1.15 to 1.25 V after the wake (left_at_us 20.944, lowest_v 1.1517, highest_v 1.2711)
