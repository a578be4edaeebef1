# Crossings

Every bench of signoff/ldo.toml, run once at each crossing of the specification's ranges that the
three sign-off corners leave out, with the amplifier and the mode mirror extracted (capacitance
only) and the other cells schematic, and without mismatch samples. `make crossings` runs
run.py, which calls `signoff sim runs/crossings/crossings.toml BENCH --corner CORNER --samples 0`
for each bench and corner and writes one record a corner with each command, its exit code and the
rows that it printed. The records here are those of that run, which took 4 min 29 s on eight cores;
the misses below were read from them.

| Corner | Process | Temperature | Supply | res and cap |
|---|---|---|---|---|
| ss_cold_passives_typical | ss | -40 C | 1.6 V | typical |
| ss_cold_passives_low | ss | -40 C | 1.6 V | low |
| ff_hot_low_supply | ff | 85 C | 1.6 V | typical |
| ff_hot_passives_high | ff | 85 C | 1.95 V | high |

Of the 56 runs, five ended with a missed row, each of them listed in signoff/pending:

| Row | Corner | Figure | Cause |
|---|---|---|---|
| vout_high | ff_hot_passives_high, 1.95 V | 1.258 V | in low power at no load the pass device's leakage at 85 C exceeds the 6.3 uA that the divider draws with res high |
| lp_step_low, lp_step_high | every crossing | 0.913 to 1.002 V, 1.362 to 1.451 V | 0.5 mA load steps with 1 us edges in low power, as at the sign-off corners |
| shutdown_leakage (stretch) | ff_hot_low_supply, ff_hot_passives_high | 5.66 uA, 6.75 uA | the pass device's leakage at 85 C, as at the sign-off corners |

Every other row was met at every crossing, among them phase margin in high speed from 47.3 degrees
(ss_cold_passives_low), PSRR from 38.17 dB (ff_hot_passives_high), wake-up up to 2.86 us
(ss_cold_passives_typical) and inrush up to 2.89 mA (ss_cold_passives_low).
