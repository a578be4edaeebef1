# Phase margin without the MIM array's metal4 to metal3 coupling

Made by `python3 runs/mim_coupling/run.py`: `signoff sim signoff/ldo.toml stability --corner CORNER` on
the extracted amplifier and mode mirror, then the same deck again with the gate to vout capacitance of
the amplifier's extraction lowered by 84 aF per um2 of its MIM units, the coupling that Magic counts
and silicon does not have. Margins in degrees.

| Corner | Gate to vout, extracted (pF) | Spurious part (pF) | pm_hs_deg | without | pm_hs_light_deg | without | pm_lp_deg | without |
|---|---|---|---|---|---|---|---|---|
| tt | 0.823 | 0.756 | 69.28 | 68.50 | 59.11 | 58.19 | 58.41 | 57.52 |
| ss_cold | 0.823 | 0.756 | 69.44 | 68.75 | 61.86 | 61.06 | 55.96 | 55.16 |
| ff_hot | 0.823 | 0.756 | 68.31 | 67.40 | 58.55 | 57.50 | 60.36 | 59.37 |
