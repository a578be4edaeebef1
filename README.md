# kinstart-ldo

kinstart-ldo is a dual-mode on-chip LDO on SKY130 that makes the 1.2 V always-on supply of a
power-management chip from 1.6 to 1.95 V, over -40 to 85 C, into 1 nF of MIM decoupling. It wakes
within 5 us of its enable. The mode pin selects low power for loads of 0 to 0.5 mA or high speed for
0.5 to 2 mA, and the enable pin serves duty-cycled use. The error amplifier and the mode mirror are
sized by an adaptive genetic algorithm that runs ngspice on the whole loop at six corners in both
modes (`sizing/`).

The regulator is a PMOS-pass LDO with a two-stage Miller loop. The first stage is an nfet_01v8_lvt
pair with a PMOS mirror load, the second stage is the pass device, and the Miller capacitor runs from
the output to the pass gate. The mode pin scales only the first stage's tail current, about 24 uA in
high speed and 0.12 uA in low power, so one loop serves both modes.

```
 en ---> ldo_enable_clamp ---enb---> ldo_bias ---iamp---> ldo_mode_mirror <--- mode
              ^      |                 |   |                     |
              +------|------hold-------+   ilim                  | tail
                     |                     |                     |
                     |                     v                     v
        gate  +------+----------- ldo_current_limit      ldo_error_amp <--- vref
              |                        |                    |    ^
              +------------------------|--------------------+    | fb
              |                        |                    | Cc |
              v                        |                    |    |
           ldo_pass --------------------+--------------------+----+---> vout
```

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| vin | supply | | 1.6 to 1.95 V |
| gnd | ground | | |
| vref | input | vin | 0.9 V reference, gate load only |
| en | input | vin | high turns the regulator on, CMOS level |
| mode | input | vin | high selects high speed, CMOS level |
| vout | output | | 1.2 V into 1 nF of cap_mim_m3_1 and the load |

The mode pin falls while the load is still 0.5 mA or more, and rises before the load exceeds
0.5 mA. High speed is specified from 0.5 mA, and its margin at no load is small (see below).

## Blocks

| Cell | Source | Function |
|---|---|---|
| ldo_bias | xschem/ldo_bias.sch | beta multiplier with a level-sensing start-up, and a flat 1 uA current (PTAT plus CTAT, scaling as 1/R) into iamp and ilim |
| ldo_mode_mirror | xschem/ldo_mode_mirror.sch | NMOS mirror from iamp, 1/8 always on, 27 times switched in by mode |
| ldo_error_amp | xschem/ldo_error_amp.sch | lvt pair, PMOS mirror load and the 22 pF Miller capacitor |
| ldo_pass | xschem/ldo_pass.sch | pfet_01v8 of 2200 um at 0.15 um, and the divider of four 40 kOhm res_high_po units |
| ldo_enable_clamp | xschem/ldo_enable_clamp.sch | enb inverter, and two PMOS that hold the gate at vin while en or hold is low |
| ldo_current_limit | xschem/ldo_current_limit.sch | sense device at 1/110 of the pass device, cascoded to vout, compared with ilim, pulls the gate up above about 3.8 mA |
| ldo | spice/ldo.spice | top level, hand-written SPICE, with the estimated wire loads between the blocks |

The six leaf schematics are hand-written xschem files. The amplifier's and the mode mirror's sizes
come from the sizing run recorded in runs/sizing (seed 2026, 48 individuals, 60 generations,
1005 evaluations in 746 s on eight workers).

## Results

Every figure below comes from the schematic netlists, with junction areas and estimated wire loads,
in the run `signoff sim signoff/ldo.toml BENCH --corner CORNER` of the named bench. The corners are
tt (27 C, 1.8 V), ss_cold (ss, -40 C, 1.6 V, res and cap high) and ff_hot (ff, 85 C, 1.95 V, res
and cap low). Mismatch figures are the worst of 20 fixed-seed samples.

| Figure | Bench | Specification | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Settled error through a duty cycle (mV) | duty_cycle | 50 max | 7.55 | 7.23 | 7.86 |
| Lowest settled output, 1.6 and 1.95 V (V) | regulation | 1.15 min | 1.1987 | 1.1976 | 1.2006 |
| Highest settled output, 1.6 and 1.95 V (V) | regulation | 1.25 max | 1.2056 | 1.2044 | 1.2171 |
| Lowest settled output, mismatch (V) | regulation | 1.15 min | 1.1979 | 1.1966 | 1.2004 |
| Highest settled output, mismatch (V) | regulation | 1.25 max | 1.2078 | 1.2068 | 1.2198 |
| Phase margin, high speed 0.5 to 2 mA (deg) | stability | 45 min | 49.1 | 52.8 | 47.4 |
| Phase margin, low power 0 to 0.5 mA (deg) | stability | 45 min | 68.8 | 69.9 | 81.1 |
| Phase margin of the current limit (deg) | current_limit | 45 min | 87.9 | 81.0 | 95.1 |
| Trip current of the current limit (mA) | current_limit | | 3.80 | 3.71 | 3.92 |
| Undershoot, 0.5 to 2 mA in 1 us (mV) | load_step | 180 max | 19.4 | 16.1 | 21.3 |
| Wake-up to 2 %, 600 ohm (us) | wake | 5 max | 2.34 | 3.25 | 1.53 |
| Inrush during wake-up (mA) | wake | 6 max | 2.72 | 2.65 | 2.79 |
| PSRR at 10 kHz, 2 mA (dB) | psrr | 34 min | 41.96 | 39.17 | 42.37 |
| PSRR at 10 kHz, 2 mA, 85 C (dB) | psrr | 34 min | | 39.65 | |
| Quiescent current, low power, no load (uA) | quiescent | 30 max | 14.4 | | |
| Ground current, high speed, 0.5 mA (uA) | quiescent | 150 max | 44.2 | | |
| Divider current at 1.2 V (uA) | divider | 5 to 10 | 7.52 | 6.85 | 8.47 |
| Bias start-up (us) | bias_start | 2 max | 0.49 | 0.66 | 0.40 |
| Output peak on a 1 us supply ramp, en high (V) | bias_start | | 1.284 | 1.274 | 1.293 |
| Shutdown leakage at 85 C (uA), stretch | shutdown | 2 max | 2.93 | 0.30 | 8.03 |
| Lowest output through both mode handovers (V) | handover | 1.15 min | 0.942 | 0.988 | 0.930 |
| Highest output through both mode handovers (V) | handover | 1.25 max | 1.412 | 1.374 | 1.434 |

The 85 C PSRR row is run at ss_cold with the temperature at 85 C. High speed at no load, which
nothing relies on, read 4.5 degrees of margin at tt and 5.2 at ss_cold in the stability bench. Its
reading at ff_hot, 98.9 degrees, was not examined and is not taken as a margin.

Not met: the shutdown leakage, a stretch row, at tt and ff_hot, where the pass device's own leakage
at 85 C exceeds 2 uA. The handover rows, because a 0.5 mA load step with 1 us edges in low power
moves the output by 0.2 to 0.26 V before the 0.12 uA tail can slew the gate. The model, the layout
of the amplifier and mode mirror, the datasheet and the planted faults are not built yet. All of
these stand in signoff/pending.

## Sign-off

The project needs the sign-off command `signoff`, installed on the machine, which judges the
configuration signoff/ldo.toml (kind models, with the locked rows of signoff/ldo.limits.toml and
the project's own rows). Its last line is the verdict, and only SIGNOFF PASS is signed off. While
signoff/pending has rows, the verdict is at best SIGNOFF OPEN.

## Use

The machine must have ngspice, xschem and signoff on its path and the SKY130 kit under PDK_ROOT.
The Python packages numpy and pytest come from PyPI.

    make signoff    # netlists the leaf cells and runs the sign-off
    make test       # netlists the leaf cells and runs the tests

`make sizing` reruns the sizing (about 13 minutes on eight cores) and writes its record to
runs/sizing. `bash .ci/run` is what CI runs: the build, the tests, every configuration in
signoff/, and the pending list.

| Folder | Holds |
|---|---|
| xschem | leaf schematics |
| spice | top level |
| benches | one ngspice deck a bench, and step_margin.py, the current limit's margin from its step response |
| sizing | the optimizer: cost, adaptive genetic algorithm, ngspice runner, and the regulator's sizing problem |
| signoff | configuration, locked limits and the pending list |
| runs | recorded runs |
| doc | design notes and design review |
| tests | pytest tests and their cases |
