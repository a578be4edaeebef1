# Duty record at ff_hot on the transistors

Made by `signoff sim signoff/ldo.toml model --corner ff_hot` and then `python3 -m model.duty ff_hot --transistors`: the first 2 cycles of each set of ff_hot.md on the transistors, beside the model's same cycles.

| Set | Cycle | Wake, transistors (us) | Wake, model (us) | Model against transistors (%) | Lowest after wake, transistors (V) | Highest after wake, transistors (V) | Lowest after wake, model (V) | Highest after wake, model (V) | Simulation (s) |
|---|---|---|---|---|---|---|---|---|---|
| high_speed | 0 | 2.4037 | 2.2692 | -5.6 | 1.1635 | 1.2397 | 1.1778 | 1.2414 | 12.1 |
| high_speed | 1 | 2.1094 | 2.2675 | 7.5 | 1.1713 | 1.2397 | 1.1771 | 1.2414 |  |
| low_power | 0 | 2.8974 | 2.9645 | 2.32 | 1.1834 | 1.2687 | 1.1539 | 1.2711 | 11.9 |
| low_power | 1 | 2.9012 | 2.9738 | 2.5 | 1.1815 | 1.2687 | 1.1516 | 1.2711 |  |

Failures on the transistors: 2.
- low_power, cycle 0: left 1.15 to 1.25 V after the wake (left_at_us 20.95, lowest_v 1.1834, highest_v 1.2687)
- low_power, cycle 1: left 1.15 to 1.25 V after the wake (left_at_us 20.95, lowest_v 1.1815, highest_v 1.2687)

Failures of the model in the same cycles: 2.
- low_power, cycle 0: left 1.15 to 1.25 V after the wake (left_at_us 20.944, lowest_v 1.1539, highest_v 1.2711)
- low_power, cycle 1: left 1.15 to 1.25 V after the wake (left_at_us 20.944, lowest_v 1.1516, highest_v 1.2711)
