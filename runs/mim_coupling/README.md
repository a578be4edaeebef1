# Phase margin without the MIM array's metal4 to metal3 coupling

Made by `python3 runs/mim_coupling/run.py`: `signoff sim signoff/ldo.toml stability --corner CORNER` on
the extracted amplifier and mode mirror, then the same deck again with the gate to vout capacitance of
the amplifier's extraction lowered by 84 aF per um2 of its MIM units, the coupling that Magic counts
and silicon does not have. Margins in degrees.

| Corner | Gate to vout, extracted (pF) | Spurious part (pF) | pm_hs_deg | without | pm_hs_light_deg | without | pm_lp_deg | without |
|---|---|---|---|---|---|---|---|---|
| tt | 0.823 | 0.756 | 69.32 | 68.54 | 59.32 | 58.39 | 60.12 | 59.25 |
| ss_cold | 0.823 | 0.756 | 69.46 | 68.77 | 61.98 | 61.19 | 57.41 | 56.63 |
| ff_hot | 0.823 | 0.756 | 68.33 | 67.43 | 58.70 | 57.66 | 61.55 | 60.56 |
