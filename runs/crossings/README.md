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

misses.md, written by run.py from the same records, lists every row that a run printed as missed,
and every row held over mismatch samples whose nominal figure (printed, since these runs take no
samples) lies outside its limits. Of the 60 runs, four ended with a missed row: lp_step_low and
lp_step_high at every crossing (1.003 to 1.042 V and 1.315 to 1.367 V), the 0.5 mA load steps with
1 us edges inside low power, as at the sign-off corners and listed in signoff/pending.

Every other row was met at every crossing. Among the closest: phase margin in low power from
55.8 degrees and in high speed from 67.9 (ss_cold_passives_low), the wake-up up to 4.43 (ff_hot_passives_high) us, the lowest output
through the handovers 1.161 (ff_hot_passives_high) V, and the limiter's nominal trip from 3.23 (ff_hot_passives_high) to 4.84 mA. The settled
output in low power at no load at ff, 85 C, 1.95 V with res and cap high, which the earlier 0.15 um
pass device lifted to 1.258 V, reads 1.203 V.
