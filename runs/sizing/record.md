# Joint sizing of the amplifier, tail, pass device and compensation

| Seed | Population | Generations | Workers | Wall time (s) | Evaluations | ngspice runs | Failed simulations |
|---|---|---|---|---|---|---|---|
| 2026 | 48 | 20 | 8 | 1914.7 | 604 | 2973 | 17 |

| Corner | Reason |
|---|---|
| ss_cold | Error: measure  fu_hs_full  when(WHEN) : out of interval |
| ss_cold | Error: measure  fu_hs_full  when(WHEN) : out of interval |
| ss_cold | Error: measure  fu_hs_full  when(WHEN) : out of interval |
| ss_cold | Error: measure  fu_hs_full  when(WHEN) : out of interval |
| ss_cold | Error: measure  fu_hs_full  when(WHEN) : out of interval |
| ss_cold | Error: measure  fu_hs_full  when(WHEN) : out of interval |
| ss_cold | Error: measure  fu_hs_full  when(WHEN) : out of interval |
| ss_cold | Error: measure  fu_hs_full  when(WHEN) : out of interval |
| ss_cold | Error: measure  fu_hs_full  when(WHEN) : out of interval |
| ss_cold | Error: measure  fu_hs_full  when(WHEN) : out of interval |
| ss_cold | Error: measure  fu_hs_full  when(WHEN) : out of interval |
| ss_cold | Error: measure  fu_hs_full  when(WHEN) : out of interval |
| ss_cold | Error: measure  fu_hs_full  when(WHEN) : out of interval |
| ss_cold | Error: measure  fu_hs_full  when(WHEN) : out of interval |
| ss_cold | Error: measure  fu_hs_full  when(WHEN) : out of interval |
| ss_cold_low_res | Error: measure  fu_hs_full  when(WHEN) : out of interval |
| ss_cold_low_res | Error: measure  fu_hs_full  when(WHEN) : out of interval |

## History

| Generation | Best fitness | Mean fitness | Crossover rate | Mutation rate |
|---|---|---|---|---|
| 0 | 494.402 | 373.914 | - | - |
| 1 | 494.761 | 417.146 | 0.0632 | 0.125 |
| 2 | 494.761 | 480.843 | 0.0277 | 0.0645 |
| 3 | 494.766 | 482.223 | 0.0781 | 0.104 |
| 4 | 494.825 | 493.556 | 0.0257 | 0.0726 |
| 5 | 494.825 | 493.829 | 0.11 | 0.196 |
| 6 | 495.09 | 494.552 | 0.0792 | 0.135 |
| 7 | 495.292 | 494.676 | 0.505 | 0.297 |
| 8 | 495.292 | 494.66 | 0.593 | 0.356 |
| 9 | 495.434 | 494.795 | 0.389 | 0.285 |
| 10 | 495.434 | 494.783 | 0.403 | 0.296 |
| 11 | 495.478 | 494.966 | 0.212 | 0.232 |
| 12 | 495.478 | 495.141 | 0.233 | 0.227 |
| 13 | 495.478 | 495.203 | 0.187 | 0.217 |
| 14 | 495.478 | 495.306 | 0.119 | 0.184 |
| 15 | 495.478 | 495.317 | 0.115 | 0.179 |
| 16 | 495.509 | 495.351 | 0.0974 | 0.15 |
| 17 | 495.509 | 495.376 | 0.214 | 0.156 |
| 18 | 495.509 | 495.258 | 0.22 | 0.187 |
| 19 | 495.541 | 495.434 | 0.0491 | 0.0794 |

## Best individual

Fitness 495.541, cost 4.45936.

| Gene | Value |
|---|---|
| pair_width | 43 |
| pair_length | 1.65 |
| load_width | 173 |
| load_length | 1.1 |
| floor_units | 1 |
| copy_ratio | 118 |
| pass_width | 2090 |
| pass_length | 0.25 |
| cc_units | 10 |
| cff_units | 2 |

| Figure | tt | ss_cold | ff_hot | ss_cold_low_res | ss_hot |
|---|---|---|---|---|---|
| pair_area_um2 | 70.95 | 70.95 | 70.95 | 70.95 | 70.95 |
| load_area_um2 | 190.3 | 190.3 | 190.3 | 190.3 | 190.3 |
| vout_high_speed | 1.20059 | 1.20027 | 1.20101 | 1.20028 | 1.20038 |
| tail_ua | 17.28 | 16.9213 | 17.6281 | 17.1233 | 17.0945 |
| tail_volts | 0.369601 | 0.311039 | 0.418432 | 0.310636 | 0.380823 |
| pair_headroom | 0.456664 | 0.177419 | 0.676276 | 0.177273 | 0.340954 |
| pm_hs_full | 69.528 | 69.2515 | 68.8838 | 67.5324 | 70.2719 |
| fu_hs_mhz | 1.13517 | 1.13783 | 1.16322 | 1.44969 | 0.893799 |
| psrr_db | 41.3945 | 41.7225 | 41.6107 | 43.8689 | 39.3621 |
| pm_hs_half | 68.7458 | 70.7817 | 67.5773 | 68.738 | 69.6462 |
| pm_hs_light | 58.2958 | 61.336 | 57.5493 | 57.642 | 60.9301 |
| vout_low_power | 1.20204 | 1.20134 | 1.20282 | 1.20134 | 1.20225 |
| pm_lp_none | 57.4466 | 55.1743 | 59.2893 | 54.7292 | 59.9717 |
| pm_lp_half | 71.6229 | 73.2321 | 70.9444 | 72.0889 | 72.2814 |
| wake_us | - | 3.77584 | - | - | - |
| inrush_ma | - | 2.95969 | - | - | - |
| leak_ua | - | - | 0.000812191 | - | - |

| Objective | Perf | Spec | Sense | Weight | Term |
|---|---|---|---|---|---|
| pm_high_speed | 67.5324 | 55 | min | 3 | 0.504804 |
| pm_hs_light | 57.5493 | 50 | min | 3 | 0.635745 |
| pm_low_power | 54.7292 | 55 | min | 2 | 1.0099 |
| psrr | 39.3621 | 37 | min | 4 | 0.774639 |
| wake | 3.77584 | 4 | max | 2 | 0.893973 |
| output_error | 0.002819 | 0.02 | max | 1 | 0.423564 |
| pair_area | 70.95 | 20 | min | 1 | 0.0782771 |
| load_area | 190.3 | 40 | min | 1 | 0.023342 |

| Constraint | g |
|---|---|
| pair_headroom | -0.772733 |
| tail_node | -0.242543 |
| tail_full_load | -0.412398 |
| inrush | -0.408061 |
| leakage | -0.998376 |
