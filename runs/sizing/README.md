# Joint sizing run

`make sizing` runs `python3 -m sizing` with seed 2026, a population of 48 and 20 generations on eight
workers, and writes record.json and record.md (both generated, with the best individual's figures at
every corner) and console.log (its progress lines). The run recorded here took 1915 s of wall time for
604 evaluations and 2973 ngspice runs; 17 evaluations failed, each at ss_cold with no 0 dB crossing of
the loop gain at 2 mA, and scored zero fitness. Other sign-off work shared the eight cores during the
run.

Each evaluation simulates the whole regulator from its schematic netlists in one deck a corner. The
deck reads the operating point at 2 mA in high speed, the loop gain by Tian's double injection at fb at
2, 0.5 and 0.1 mA in high speed and at 0 and 0.5 mA in low power, PSRR at 10 kHz and 2 mA, and the
settled output in both modes; at ss_cold it adds the high-speed wake-up into 600 ohm, and at ff_hot the
pass device's leakage with en low and the output held at 0 V.

| Corner | Process | Temperature | Supply | res and cap | Why it binds |
|---|---|---|---|---|---|
| tt | tt | 27 C | 1.8 V | typical | typical figures |
| ss_cold | ss | -40 C | 1.6 V | high | PSRR, wake-up, headroom of the pair |
| ff_hot | ff | 85 C | 1.95 V | low | light-load margin, leakage |
| ss_cold_low_res | ss | -40 C | 1.6 V | low | margin where the flat bias current is highest |
| ss_hot | ss | 85 C | 1.6 V | high | PSRR where the pair's gm/Id is lowest |

The earlier run also scored ff at 85 C and 1.6 V with res high. With the tail set by the copy of the
pass current at full load, that corner differs from ss_hot only in process, so it was left out;
dropped_corner.md (from dropped_corner.py) runs the best individual there, and every scored figure
lies above the worst of the five.

| Gene | Range | Chosen |
|---|---|---|
| pair_width (um) | 4 to 160 | 43 |
| pair_length (um) | 0.5 to 3.0 | 1.65 |
| load_width (um) | 10 to 320 | 173 |
| load_length (um) | 0.5 to 3.0 | 1.1 |
| floor_units | 1 to 8 | 1 |
| copy_ratio | 50 to 200 | 118 |
| pass_width (um) | 1500 to 6000 | 2090 |
| pass_length (um) | 0.18 to 0.5 | 0.25 |
| cc_units (30 x 30 um) | 6 to 24 | 10 |
| cff_units (10 x 10 um) | 0 to 15 | 2 |

The floor's lower bound of one unit is the only chosen gene on a bound. It is set by the circuit, since
with no unit the high-speed leg and with it the mode pin's effect on the tail vanish. The pass device's
lower bound of 0.18 um is set by its leakage at 85 C, which the run also scores as a constraint; the
chosen 0.25 um lies inside the range.

The sizes were typed into the schematics and layout scripts as chosen, with two changes of finger
count only: the pair has 8 fingers a device (the run counted 5) for its common-centroid rows, and the
load 16 (the run counted 18) for its interdigitation. The pass device has 472 fingers of 4.43 um, four
for each step of the copy's ratio, as in the run. The limiter's sense device keeps its ratio to the pass device at the
pass device's length.
