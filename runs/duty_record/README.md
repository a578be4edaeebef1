# Duty record

The duty record runs the fitted Verilog-A model of the regulator through 1000 wake and sleep cycles
in each mode at one corner, outside CI. `make duty-record` first fits the model at the corner with
the model bench (`signoff sim signoff/ldo.toml model --corner tt`), which leaves the model card, its
parameters, the compiled model and the corner's header in build/signoff/ldo.sim.model/spec/model/tt.
It then runs `python3 -m model.duty tt`, which simulates each mode's cycles in an ngspice process
of its own, one at a time, on model/decks/duty_record.sp, and writes tt.json and tt.md here, and
last `python3 -m model.duty tt --transistors`, which checks the record's first cycles against the
transistors (Check on the transistors). `make duty-record DUTY_CORNER=ss_cold` or
`DUTY_CORNER=ff_hot` chooses another corner. A row of the model bench that misses, such as the
model's wake error, does not stop the target, since the record needs only the fitted model. The
whole target took about 5 minutes at tt on one core of a loaded machine: about 2 for the model bench,
2 for the model's cycles and 35 s for the transistors'.

## Cycles

Both sets wake once each 300 us with en high for 60 us. The wake and its 5 us limit take a twelfth
of the on-phase, the rest carries the working load long enough for the low-power loop to settle after
its load step, and the 240 us of sleep lets the load pull the output to ground, so that every wake
starts from the worst state. The sleeping supply current is then the pass device's leakage with
the whole supply across it.

| | High speed | Low power |
|---|---|---|
| en | high for 60 us of every 300 us, 10 ns edges | the same |
| mode | high throughout | high from 1 us before en rises to 15 us after it |
| Wake load | 600 ohm, from 2 us before en rises | 0.5 mA, from 2 us before en rises |
| Working load | 0.5 mA, from 30 us after en rises | 0.1 mA, from 20 us after en rises |
| Sleep load | the working load | the working load |

Load changes have 1 us edges. The current loads fade out below 50 mV, as in the benches, so that a
sleeping output is not pulled below ground. The supply comes through 0.2 ohm, the 0.9 V reference
through 10 kOhm, en and mode through 1 kOhm, and the output carries 1 nF of cap_mim_m3_1.

The low-power set wakes in high speed, because only the high-speed wake-up is specified, and in low
power the floor of 0.13 uA slews the 18.6 pF Miller capacitor until the copy takes over (with the
earlier fixed tail the wake bench took about 350 us into 0.5 mA with mode low). Its sequencer
therefore lowers mode after the wake with 0.5 mA still drawn, as the mode pin requires, and then
steps the load down.

## Measurements

| Figure | Measured as | Failure |
|---|---|---|
| Wake time | from en crossing half the supply upwards to the output's last entry into 2 % of its settled value; the settled value is the output's average over the 5 us that end 1 us before the first change after the wake (24 to 29 us after en in high speed, 9 to 14 us in low power) | over 5 us |
| No regulated wake | the settled value lies outside 1.15 to 1.25 V, or the output is outside the band at the end of that window; the wake time is recorded as null | always |
| Settled error | the largest \|vout - 1.2 V\| over the 5 us that end 0.1 us before en falls | over 50 mV |
| Band after the wake | the output's lowest and highest value from its wake to en falling | outside 1.15 to 1.25 V at any time |
| Supply current | the supply's average over the on-phases (en rising to falling), over the sleeps (en falling to 2 us before the next rise) and over the whole record | |
| Simulation failure | ngspice reports that the transient failed; the set keeps its message and no figures | always |

The simulation step is 0.1 us, which reads wake times within 10 ns of a 10 ns step; the cycles' wake
times differ by up to 8 ns for that reason. ngspice writes time, v(en), v(vout) and i(vsupply) in
binary (about 100 MB a set) to build/duty_record/CORNER/SET, and model/duty.py reads that file,
measures it and deletes it. A missing or garbled output stops the command with a non-zero exit and
writes no record.

## Record

CORNER.md is the summary: each set's wake times, worst settled error, supply currents and simulation
time, and every failure. CORNER.json holds the whole record.

| Field | Holds |
|---|---|
| corner, commands | the corner and the two commands that made the record |
| model_parameters | the fitted parameters, copied from model_parameters.json |
| supply_volts, cycles, timing_us, simulation_step_us, limits | the conditions above |
| sets.NAME.mode, loads, load_step_us, mode_fall_us | the set's sequence |
| sets.NAME.wake_us, settled_error_mv | min, max and the value of every cycle, in cycle order |
| sets.NAME.supply_current_ua | awake, asleep and whole_cycle averages |
| sets.NAME.points, simulation_seconds | the transient's size and run time |
| sets.NAME.simulation_failed | the message, only when the simulation failed |
| failure_count, failures | every failure, with its set, cycle, kind and value |

## Check on the transistors

`python3 -m model.duty CORNER --transistors` runs the first two cycles of each set on the same deck
with the regulator's transistors in xdut: the corner's header and cell netlist that the model bench
left in build/signoff/ldo.sim.model/spec/model/CORNER, and spice/ldo.spice. It measures them as
above and writes CORNER_transistors.md and CORNER_transistors.json here, each cycle's wake and
extremes beside the model's same cycles, read from CORNER.json, with the model's wake against the
transistors' in per cent of theirs, and the failures of both in those cycles. Without the model's
record of the corner, or the bench's netlists, it stops with a non-zero exit and writes nothing.

| Field | Holds |
|---|---|
| corner, commands, model_record | the corner, the two commands that made the check, and the model's record it is read beside |
| cycles, timing_us, simulation_step_us | the conditions, the same as the model's |
| sets.NAME | the transistors' figures of each cycle, as in the model's record |
| sets.NAME.model | the model's wake_us, lowest_after_wake_v and highest_after_wake_v of the same cycles, and its failures in them |
| sets.NAME.model_against_transistors_pct | the model's wake less the transistors', in per cent of theirs, each cycle |
| failure_count, failures | the transistors' failures |
