# kinstart-ldo

kinstart-ldo is a dual-mode on-chip LDO on SKY130 that makes the 1.2 V always-on supply of a
power-management chip from 1.6 to 1.95 V, over -40 to 85 C, into 1 nF of MIM decoupling. It wakes
within 5 us of its enable. The mode pin selects low power for loads of 0 to 0.5 mA or high speed for
0.5 to 2 mA, and the enable pin serves duty-cycled use. The error amplifier and the mode mirror are
sized by an adaptive genetic algorithm that runs ngspice on the whole loop at six corners in both
modes (`sizing/`).

The regulator is a PMOS-pass LDO with a two-stage Miller loop. The first stage is an nfet_01v8_lvt
pair with a PMOS mirror load, the second stage is the pass device, and the Miller capacitor runs from
the output to the pass gate. The mode pin scales only the first stage's tail current, about 25 uA in
high speed and 0.13 uA in low power, so one loop serves both modes.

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

The datasheet, doc/datasheet.rst, gives the electrical table with its conditions, the curves and
the fitted model's parameters.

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
| ldo_mode_mirror | xschem/ldo_mode_mirror.sch, layout/ldo_mode_mirror.tcl | NMOS mirror from iamp in units of one 8 um by 1 um finger: the diode one unit, the low-power leg eight in series (1/8, always on), the high-speed leg 27 units switched in by mode |
| ldo_error_amp | xschem/ldo_error_amp.sch, layout/ldo_error_amp.tcl | lvt pair, PMOS mirror load and the 22 pF Miller capacitor |
| ldo_pass | xschem/ldo_pass.sch | pfet_01v8 of 2200 um at 0.15 um, and the divider of four 40 kOhm res_high_po units |
| ldo_enable_clamp | xschem/ldo_enable_clamp.sch | enb inverter, and two PMOS that hold the gate at vin while en or hold is low |
| ldo_current_limit | xschem/ldo_current_limit.sch | sense device at 1/110 of the pass device, cascoded to vout, compared with ilim, pulls the gate up above about 3.8 mA |
| ldo | spice/ldo.spice | top level, hand-written SPICE, with the estimated wire loads between the blocks |

The six leaf schematics are hand-written xschem files. The four cells that stay schematic carry
estimated wire loads; the two drawn cells do not, since their extraction replaces them. The
amplifier's and the mode mirror's sizes come from the sizing run recorded in runs/sizing (seed 2026,
48 individuals, 60 generations, 1005 evaluations in 746 s on eight workers). That run sized the
high-speed leg as 215 fingers of 1 um. The drawn mirror counts units of 8 um, so the leg is 27 units
(216 um, 0.5 % more), and the sizing problem in sizing/ldo.py now sizes the leg in those units. The
run has not been repeated since.

## Layout

The error amplifier and the mode mirror are drawn by short Magic Tcl scripts that place the kit's
device generators, wire them and label every port on metal1 or metal3 (`make layouts` writes
build/layout/CELL.gds). The other cells are simulated from their schematics.

| Cell | Placement | Area (um2) |
|---|---|---|
| ldo_error_amp | the pair's 16 fingers in two rows, ABBAABBA over BAABBAAB, with end dummies and the tail between the rows; the load's 32 fingers interdigitated ABAB in one row with end dummies; Cc as a 4 x 3 array of 30 x 30 um MIM units, top plates on gate; a p-tap ring round the pair and an n-tap ring round the load | 20401 |
| ldo_mode_mirror | four rows of 8 um units with end dummies: the low-power stack centred under the diode, then 9 high-speed units, 4 units, the diode and 5 units, and 9 units, so that the diode's and the high-speed leg's centroids meet; the mode switch outside the array; a p-tap ring and a tap column | 1518 |

![ldo_error_amp](doc/ldo_error_amp_layout.png)

![ldo_mode_mirror](doc/ldo_mode_mirror_layout.png)

The pictures are made from the built GDS by doc/layout_pictures.py (`make pictures`), which wrote
the committed files.

## Results

Every figure below comes from the run `signoff run signoff/ldo.toml`, in which the amplifier and
the mode mirror are their extracted layouts (capacitance only) and the other cells are schematic
netlists with junction areas and estimated wire loads. The corners are tt (27 C, 1.8 V), ss_cold
(ss, -40 C, 1.6 V, res and cap high) and ff_hot (ff, 85 C, 1.95 V, res and cap low). Mismatch
figures are the worst of 20 fixed-seed samples at each corner.

| Figure | Bench | Specification | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Settled error through a duty cycle (mV) | duty_cycle | 50 max | 7.89 | 7.24 | 7.87 |
| Lowest settled output, 1.6 and 1.95 V (V) | regulation | 1.15 min | 1.1986 | 1.1980 | 1.2002 |
| Highest settled output, 1.6 and 1.95 V (V) | regulation | 1.25 max | 1.2056 | 1.2044 | 1.2172 |
| Lowest settled output, mismatch (V) | regulation | 1.15 min | 1.1964 | 1.1956 | 1.1984 |
| Highest settled output, mismatch (V) | regulation | 1.25 max | 1.2074 | 1.2064 | 1.2189 |
| Phase margin, high speed 0.5 to 2 mA (deg) | stability | 45 min | 49.5 | 53.2 | 47.9 |
| Phase margin, low power 0 to 0.5 mA (deg) | stability | 45 min | 68.8 | 67.9 | 81.9 |
| Phase margin of the current limit (deg) | current_limit | 45 min | 89.7 | 81.6 | 98.1 |
| Trip current of the current limit, mismatch (mA) | current_limit | 3.0 to 5.0, own row | 3.25 to 4.28 | 3.17 to 4.28 | 3.33 to 4.34 |
| Undershoot, 0.5 to 2 mA in 1 us (mV) | load_step | 180 max | 19.7 | 16.4 | 21.6 |
| Wake-up to 2 %, 600 ohm (us) | wake | 5 max | 2.57 | 3.51 | 1.71 |
| Inrush during wake-up (mA) | wake | 6 max | 2.71 | 2.64 | 2.77 |
| PSRR at 10 kHz, 2 mA (dB) | psrr | 34 min | 41.76 | 39.01 | 42.17 |
| PSRR at 10 kHz, 2 mA, 85 C (dB) | psrr | 34 min, own row | | 39.39 | |
| Quiescent current, low power, no load (uA) | quiescent | 30 max | 14.4 | | |
| Ground current, high speed, 0.5 mA (uA) | quiescent | 150 max | 44.8 | | |
| Divider current at 1.2 V (uA) | divider | 5 to 10 | 7.52 | 6.85 | 8.47 |
| Bias start-up, from en and a 1 us supply ramp (us) | bias_start | 2 max | 0.06 | 0.25 | 0.03 |
| Bias start-up after a 10 ms supply ramp (us) | bias_ramp | 2 max, own row | 0 | 0 | 0 |
| Output peak on a 1 us supply ramp, en high (V) | bias_start | 1.35 max, own row | 1.286 | 1.277 | 1.294 |
| Lowest output through both mode handovers (V) | handover | 1.15 min, own row | 1.186 | 1.188 | 1.186 |
| Highest output through both mode handovers (V) | handover | 1.25 max, own row | 1.223 | 1.219 | 1.227 |
| Lowest output, 0.5 mA load steps in low power (V) | lp_step | 1.15 min, own row | 0.942 | 0.989 | 0.930 |
| Highest output, 0.5 mA load steps in low power (V) | lp_step | 1.25 max, own row | 1.412 | 1.372 | 1.436 |
| Shutdown leakage at 85 C (uA), stretch | shutdown | 2 max | 2.93 | 0.30 | 8.03 |
| Model's undershoot against the transistors' (%) | model | 20 max | -3.84 | -4.52 | -3.55 |
| Model's undershoot, 0.5 to 2 mA in 1 us (mV) | model | 180 max, own row | 18.96 | 15.63 | 20.85 |
| Model's settled output before the step (V) | model | 1.15 to 1.25, own row | 1.2055 | 1.2045 | 1.2079 |

The model rows are the fitted Verilog-A model's own figures from the model bench of the same run,
through the same load step as the load_step bench. The 85 C PSRR row is run at ss_cold with the
temperature at 85 C. The bias start-up after the slow
ramp reads 0 because the bias reaches 90 % of its current 1.9 to 3.3 ms before the ramp reaches 98 %
of the supply. High speed at no load, which nothing relies on, read 4.2 degrees of margin at tt and
4.9 at ss_cold in the stability bench. Its reading at ff_hot, 98.9 degrees, was not examined and is
not taken as a margin.

The drawn cells are also signed off alone, each in a configuration of kind analog with DRC (the
kit's KLayout deck and Magic's full rules), LVS and rows on the block loaded by its next stage, in
the runs `signoff run signoff/ldo_error_amp.toml` and `signoff run signoff/ldo_mode_mirror.toml`
(extracted layout).

| Figure | Configuration | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Loop unity-gain frequency, Cc into the pass device, 2 mA (MHz) | ldo_error_amp | 0.7 min | 1.268 | 1.328 | 1.212 |
| Tail current, high speed, iref 1 uA (uA) | ldo_mode_mirror | 20 to 30 | 25.05 | 24.14 | 25.42 |
| Tail current, low power, iref 1 uA (uA) | ldo_mode_mirror | 0.1 to 0.15 | 0.1304 | 0.1267 | 0.1345 |
| Tail current, high speed, mismatch (uA) | ldo_mode_mirror | 20 to 30 | 24.09 to 26.09 | 23.06 to 25.33 | 24.58 to 26.33 |
| Tail current, low power, mismatch (uA) | ldo_mode_mirror | 0.1 to 0.15 | 0.1257 to 0.1358 | 0.1212 to 0.1331 | 0.1303 to 0.1393 |

Outside CI, every bench was also run once at four crossings of the specification's ranges (ss at
-40 C and 1.6 V with typical passives, and with res and cap low; ff at 85 C and 1.6 V with typical
passives; ff at 85 C and 1.95 V with res and cap high) by `make crossings`, recorded in
runs/crossings.

Not met: the shutdown leakage, a stretch row, at tt and ff_hot, where the pass device's own leakage
at 85 C exceeds 2 uA. The low-power load steps (lp_step), because a 0.5 mA load step with 1 us edges
in low power moves the output by 0.2 to 0.26 V before the 0.13 uA tail can slew the gate. At the
crossing of ff, 85 C and 1.95 V with res high, the highest settled output in low power at no load,
because the pass device's leakage there exceeds the divider's current. The regulation bench also
reads its low-power windows before the output has settled, so its lowest settled output errs low
by up to 2 mV. All of these stand in signoff/pending.

## Model

model/ldo.va is a continuous-time Verilog-A model of the whole regulator for OpenVAF, with the top
level's ports. Its amplifier is a transconductance bounded by the tail current of each mode, with a
mirror pole, an output resistance and Cc; its pass device follows an exponential-to-square-law fit of
the gate drive with the threshold lowered by the drain; the divider, first-order start-up lags of
the bias and the mirror and a smooth current clamp complete it. The bench model of signoff/ldo.toml (`python3 -m model.bench`)
fits every parameter at the corner from block runs through the corner's netlist (model/decks:
ldo_pass alone; ldo_bias, ldo_mode_mirror and ldo_error_amp in each mode; ldo_bias,
ldo_current_limit and ldo_pass in limit), compiles the model with openvaf, and runs
benches/load_step.sp with the transistors and with the model. The model's undershoot is within
4.6 % of the transistors' at every corner in the run `signoff run signoff/ldo.toml` (Results). `make duty-record` runs the fitted model through long
duty cycles and records them in runs/duty_record. The datasheet lists the fitted parameters.

## Sign-off

The project needs the sign-off command `signoff`, installed on the machine. It judges three
configurations: signoff/ldo.toml (kind models, the whole regulator with the locked rows of
signoff/ldo.limits.toml and the project's own rows, the drawn cells extracted), and
signoff/ldo_error_amp.toml and signoff/ldo_mode_mirror.toml (kind analog, one drawn cell each, with
DRC, LVS and its block rows). Its last line is the verdict, and only SIGNOFF PASS is signed off.
While signoff/pending has rows, the verdict of signoff/ldo.toml is at best SIGNOFF OPEN.

Three faults are planted by the sign-off in a copy of the project. In signoff/ldo.toml the bias's
start-up injector is gated from gnd (tests/faults/bias_injector_grounded.patch), which wake_time must
catch, and the divider's feedback and middle taps are swapped in ldo_pass
(tests/faults/divider_tap_swapped.patch), which the model bench fits, so that the model's own settled
output (row model_vout_high) must fail. In signoff/ldo_error_amp.toml the mirror load's diode connection is left off the layout
(tests/faults/error_amp_diode_open.patch), which LVS must catch.

## Use

The machine must have ngspice, xschem, Magic, netgen, KLayout and signoff on its path and the SKY130
kit under PDK_ROOT, and openvaf for the model. The Python packages numpy and pytest come from PyPI,
and matplotlib too for the curves.

    make signoff    # netlists the leaf cells, draws the layouts and runs the three sign-offs
    make test       # the same build, then the tests

`make sizing` reruns the sizing (about 13 minutes on eight cores) and writes its record to
runs/sizing. `make crossings` runs every bench once at four crossings of the specification's ranges
and writes runs/crossings. `make pictures` redraws the layout
pictures under doc/ (it needs the klayout Python module, in PYTHON_EXE). `make curves` reruns the
benches that the datasheet's curves come from and redraws them under doc/ (about 2 minutes).
`make duty-record` fits the model at tt (DUTY_CORNER chooses another corner) and records its long
duty cycles in runs/duty_record. `bash .ci/run` is what CI
runs: the build, the tests, every configuration in signoff/, and the pending list.

| Folder | Holds |
|---|---|
| xschem | leaf schematics |
| spice | top level |
| layout | Magic Tcl scripts of the drawn cells |
| benches | one ngspice deck a bench, and step_margin.py, the current limit's margin from its step response |
| sizing | the optimizer: cost, adaptive genetic algorithm, ngspice runner, and the regulator's sizing problem |
| model | the Verilog-A model, its block decks, the fit and the model bench, and the duty-cycle record |
| signoff | configurations, locked limits and the pending list |
| runs | recorded runs: the sizing, the crossings with their configuration and script, and the model's duty cycles |
| doc | datasheet, design notes, design review, curves and layout pictures with their scripts |
| tests | pytest tests, their cases, and the planted faults |
