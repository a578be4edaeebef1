# Crossings

Every bench of signoff/ldo.toml, run once at each crossing of the specification's ranges that the
three sign-off corners leave out, with the amplifier and the mode mirror extracted (capacitance
only) and the other cells schematic, and without mismatch samples. `make crossings` runs
run.py, which calls `signoff sim runs/crossings/crossings.toml BENCH --corner CORNER --samples 0`
for each bench and corner and writes one record a corner with each command, its exit code and the
rows that it printed. The records here are those of that run on the committed design, which took
21 min 47 s on eight cores shared with other work; the misses below were read from them.

| Corner | Process | Temperature | Supply | res and cap |
|---|---|---|---|---|
| ss_cold_passives_typical | ss | -40 C | 1.6 V | typical |
| ss_cold_passives_low | ss | -40 C | 1.6 V | low |
| ff_hot_low_supply | ff | 85 C | 1.6 V | typical |
| ff_hot_passives_high | ff | 85 C | 1.95 V | high |
| ss_cold_high_supply | ss | -40 C | 1.95 V | typical |
| tt_cold_high_supply | tt | -40 C | 1.95 V | typical |

The last two are -40 C at the top of the supply, where the limiter's reference used to start last.
The wake-up, the inrush and ilim's start-up also run at 1.6, 1.8 and 1.95 V at every crossing, so
every crossing reaches -40 C or 85 C at both ends of the supply for those rows.

misses.md, written by run.py from the same records, lists every row that a run printed as missed,
and every row held over mismatch samples whose nominal figure (printed, since these runs take no
samples) lies outside its limits. Of the 96 runs, six ended with a missed row: lp_step_low and
lp_step_high at every crossing (1.007 to 1.046 V and 1.313 to 1.364 V), the 0.5 mA load steps with
1 us edges inside low power, as at the sign-off corners and listed in signoff/pending.

Every other row was met at every crossing. Among the closest: the wake-up 2.42 to 3.59 us
(ff_hot_passives_high) with an inrush of 2.99 mA at most, ilim up within 0.43 us, the short 2.67 to
4.32 mA (ss_cold_passives_low), the limiter's nominal trip 3.18 (ff_hot_passives_high) to 4.74 mA
(ss_cold_passives_low), phase margin in high speed from 68.0 degrees and in low power from 56.6
(ss_cold_high_supply), the lowest output through the handovers 1.161 V and the highest 1.244 V
(ff_hot_passives_high), the output's peak on a fast supply ramp 1.321 V (tt_cold_high_supply), and
the quiescent current in low power up to 24.1 uA (ss_cold_passives_low). A first fold of the
limiter's trip to 84/128 let the short settle at 5.0 mA at ss_cold_passives_low in an earlier run of
this record; the fold is now 72/128.
The current limit's margins in these records (97.7 to 134.2 degrees) were read from the fast part
of the step response alone, before step_margin.py read the whole fitted loop, which reads 3 to 7
degrees lower at the sign-off corners; this record has not been rerun since.
The settled output at ff, 85 C, 1.95 V with res and cap high, where an earlier 0.15 um pass device
lifted low power at no load to 1.258 V, reads 1.203 V at most.
