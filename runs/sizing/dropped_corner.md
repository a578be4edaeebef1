# The corner that the sizing run leaves out

Written by `python3 runs/sizing/dropped_corner.py`: the best individual of record.json at ff, 85 C, 1.6 V,
res and cap high, against the worst of the five corners that the run scores.

| Figure | ff_hot_low | Worst of the five | At |
|---|---|---|---|
| pm_hs_full | 70.23 | 67.53 | ss_cold_low_res |
| pm_hs_half | 69.8 | 67.58 | ff_hot |
| pm_hs_light | 61.73 | 57.55 | ff_hot |
| pm_lp_none | 60.66 | 54.73 | ss_cold_low_res |
| pm_lp_half | 72.17 | 70.94 | ff_hot |
| psrr_db | 39.42 | 39.36 | ss_hot |
| pair_headroom | 0.3298 | 0.1773 | ss_cold_low_res |
| tail_volts | 0.4166 | 0.3106 | ss_cold_low_res |
