# Misses at the crossings

Written by run.py from the records of this folder.

| Corner | Bench | Row line |
|---|---|---|
| ss_cold_passives_typical | lp_step | row lp_step_low, missed on the schematic: 1.041402 V (at least 1.15) at ss_cold_passives_typical |
| ss_cold_passives_typical | lp_step | row lp_step_high, missed on the schematic: 1.318631 V (at most 1.25) at ss_cold_passives_typical |
| ff_hot_low_supply | lp_step | row lp_step_low, missed on the schematic: 1.009516 V (at least 1.15) at ff_hot_low_supply |
| ff_hot_low_supply | lp_step | row lp_step_high, missed on the schematic: 1.359206 V (at most 1.25) at ff_hot_low_supply |
| ss_cold_passives_low | lp_step | row lp_step_low, missed on the schematic: 1.045661 V (at least 1.15) at ss_cold_passives_low |
| ss_cold_passives_low | lp_step | row lp_step_high, missed on the schematic: 1.313104 V (at most 1.25) at ss_cold_passives_low |
| ff_hot_passives_high | lp_step | row lp_step_low, missed on the schematic: 1.006858 V (at least 1.15) at ff_hot_passives_high |
| ff_hot_passives_high | lp_step | row lp_step_high, missed on the schematic: 1.363937 V (at most 1.25) at ff_hot_passives_high |
| ss_cold_high_supply | lp_step | row lp_step_low, missed on the schematic: 1.045756 V (at least 1.15) at ss_cold_high_supply |
| ss_cold_high_supply | lp_step | row lp_step_high, missed on the schematic: 1.319352 V (at most 1.25) at ss_cold_high_supply |
| tt_cold_high_supply | lp_step | row lp_step_low, missed on the schematic: 1.045618 V (at least 1.15) at tt_cold_high_supply |
| tt_cold_high_supply | lp_step | row lp_step_high, missed on the schematic: 1.320347 V (at most 1.25) at tt_cold_high_supply |
