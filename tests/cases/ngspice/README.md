# ngspice output cases

Each log with a deck of the same name is the output of `ngspice -b` on that deck, run by `sizing.ngspice.run` with its .spiceinit (ngspice-45). The other logs are copies of good.log with one fault typed in.

| Log | Exit code | Expected result |
|---|---|---|
| good.log | 0 | vout 1.2, iin 0.6 mA, vmax 1.2 (from the meas line) |
| stepping_rescued.log | 0 | vbase 8.275862, because the failed gmin and source stepping is rescued by the transient operating point |
| garbled.log | 0 | OutputError, a letter in the digits of vout |
| nan.log | 0 | OutputError, vout is nan |
| infinite.log | 0 | OutputError, vout is inf |
| truncated.log | 0 | OutputError, cut before the end marker |
| missing.log | 0 | OutputError, no iin line |
| duplicate.log | 0 | OutputError, vout printed twice |
| empty.log | 0 | OutputError |
| exit.log | 1 | OutputError, missing include |
| nonconvergence.log | 1 | SimulationFailed, timestep too small in the transient |
| operating_point.log | 1 | SimulationFailed, no operating point |
| measure_failed.log | 0 | SimulationFailed, the crossing is never found |
