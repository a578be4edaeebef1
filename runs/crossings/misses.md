# Misses at the crossings

Written by run.py from the records of this folder.

| Corner | Bench | Row line |
|---|---|---|
| ss_cold_passives_typical | lp_step | row lp_step_low, missed on the schematic: 1.042394 V (at least 1.15) at ss_cold_passives_typical |
| ss_cold_passives_typical | lp_step | row lp_step_high, missed on the schematic: 1.320931 V (at most 1.25) at ss_cold_passives_typical |
| ff_hot_low_supply | lp_step | row lp_step_low, missed on the schematic: 1.003869 V (at least 1.15) at ff_hot_low_supply |
| ff_hot_low_supply | lp_step | row lp_step_high, missed on the schematic: 1.362188 V (at most 1.25) at ff_hot_low_supply |
| ss_cold_passives_low | lp_step | row lp_step_low, missed on the schematic: 1.042372 V (at least 1.15) at ss_cold_passives_low |
| ss_cold_passives_low | lp_step | row lp_step_high, missed on the schematic: 1.315356 V (at most 1.25) at ss_cold_passives_low |
| ff_hot_passives_high | lp_step | row lp_step_low, missed on the schematic: 1.002696 V (at least 1.15) at ff_hot_passives_high |
| ff_hot_passives_high | lp_step | row lp_step_high, missed on the schematic: 1.366783 V (at most 1.25) at ff_hot_passives_high |
