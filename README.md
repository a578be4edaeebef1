# kinstart-ldo

kinstart-ldo is a dual-mode on-chip LDO on SKY130 that makes the 1.2 V always-on supply of a
power-management chip from 1.6 to 1.95 V, over -40 to 85 C, into 1 nF of MIM decoupling. In high
speed into 600 ohm it wakes within 5 us of its enable. The mode pin selects low power for loads of 0
to 0.5 mA or high speed for 0.5 to 2 mA, and the enable pin serves duty-cycled use. The amplifier,
the pass device and the compensation are sized together by an adaptive genetic algorithm that runs
ngspice on the whole loop at five corners in both modes (`sizing/`).

The regulator is a PMOS-pass LDO with a two-stage Miller loop. The first stage is an nfet_01v8_lvt
pair with a PMOS mirror load, the second stage is the pass device, and the Miller capacitor runs from
the output to the pass gate. The first stage's tail is a floor that the mode pin sets (1.1 uA in high
speed, 0.13 uA in low power) plus a copy of the pass current at 1/118, clamped near 22 uA. The copy
moves the loop's unity-gain frequency with the output pole, which follows the pass current, so one
loop keeps its phase margin from no load to 2 mA and its PSRR at full load. A gate boost, outside the
small-signal loop, sinks 33 uA from the pass gate on wake-up until the pass device conducts. The
current limiter waits for its own reference, which the bias kicks up within 0.5 us of en, folds its
trip back when the output is shorted, and turns its sense off below about 2.45 mA.

```
            en                          mode                      vref
            |                            |                          |
            v                            v                          v
    ldo_enable_clamp ---enb---+    ldo_mode_mirror --floor--+   ldo_error_amp --gate--+
       ^ hold   |             |      ^ iamp                 |     ^ tail   ^ fb       |
       |        | gate to vin v      |                      v     |        |          |
       +------ ldo_bias ------+------+          tail <------+-----+        |          |
               |  |  |                            ^                        |          |
               |  |  +--icopy--> ldo_tail_copy ---+ copy of the pass       |          |
               |  |                  | level        current                |          |
               |  +----iboost--> ldo_gate_boost <-- fb, vref               |          |
               |                     | sinks 33 uA from gate on wake-up    |          |
               +-------ilim----> ldo_current_limit --> pulls gate up       |          |
                                                                           |          v
                                          vout <--------------------- ldo_pass <--- gate
                                                 divider and Cff ---> fb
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

| Mode | Specified load | Also held |
|---|---|---|
| low power (mode low) | 0 to 0.5 mA | |
| high speed (mode high) | 0.5 to 2 mA | 45 degrees of phase margin from 0.1 mA (row pm_hs_light) |

The mode pin falls while the load is still 0.5 mA or more, and rises before the load exceeds
0.5 mA. High speed may therefore run below 0.5 mA for a while, and its margin is held from 0.1 mA.
High speed at no load is reported by the stability bench and relied on by nothing. A load step inside
low power takes the output outside 1.15 to 1.25 V, with 1 us edges and with much slower edges too
(see Not met).

## Blocks

| Cell | Source | Function |
|---|---|---|
| ldo_bias | xschem/ldo_bias.sch | beta multiplier with a level-sensing start-up, and a flat 1 uA current (PTAT plus CTAT, scaling as 1/R) into iamp, iboost and icopy, and the limiter's own reference ilim, a sum of a CTAT and a PTAT part, whose gate line a level-sensed kick pulls down while the sum is low, so that ilim is up within 0.5 us of en |
| ldo_mode_mirror | xschem/ldo_mode_mirror.sch, layout/ldo_mode_mirror.tcl | NMOS mirror from iamp in units of one 8 um by 1 um finger: the diode one unit, the low-power leg eight in series (1/8, always on), the high-speed leg one unit switched in by mode |
| ldo_tail_copy | xschem/ldo_tail_copy.sch | sense PMOS of four pass-device fingers (1/118), its drain held at vout by a common-gate PMOS, and an NMOS mirror that adds the copy to the tail, both sides on 24 uA clamps; a quarter of the copy is the level for the gate boost |
| ldo_error_amp | xschem/ldo_error_amp.sch, layout/ldo_error_amp.tcl | lvt pair, PMOS mirror load and the 18.6 pF Miller capacitor of ten MIM units |
| ldo_pass | xschem/ldo_pass.sch | pfet_01v8 of 2090 um at 0.25 um in 472 fingers, the divider of four 40 kOhm res_high_po units, and Cff of 0.4 pF across the upper unit |
| ldo_gate_boost | xschem/ldo_gate_boost.sch | level detector (an lvt pair with a built-in offset of about 90 mV at fb) and a release on the copy's level: while fb is low and the pass device carries less than about 0.4 mA, 33 uA is sunk from the gate |
| ldo_enable_clamp | xschem/ldo_enable_clamp.sch | enb inverter, and two PMOS that hold the gate at vin while en or hold is low |
| ldo_current_limit | xschem/ldo_current_limit.sch | sense device at 1/29.5 of the pass device at its length, cascoded to vout, compared with 128 units of ilim on a resistor-degenerated sink, pulls the gate up above 3.2 to 4.7 mA with a pull-up bounded by ilim; 56 of the units fold away below about 0.6 V at vout, so a short settles at 3.1 to 3.8 mA; a one-finger probe switches the sense's gate to the pass gate above about 2.7 mA at tt (and back to vin below about 2.45 mA), and an lvt device under vout does so in a short and on wake-up |
| ldo | spice/ldo.spice | top level, hand-written SPICE, with the estimated wire loads between the blocks |

The leaf schematics are xschem files written as text. The cells that stay schematic carry estimated
wire loads; the two drawn cells do not, since their extraction replaces them. The sizes of the pair,
the load, the floor, the copy's ratio, the pass device, Cc and Cff come from the sizing run recorded
in runs/sizing (seed 2026, 48 individuals, 20 generations, 604 evaluations in 1915 s on eight workers),
whose README says how they were typed in.

## Layout

The error amplifier and the mode mirror are drawn by short Magic Tcl scripts that place the kit's
device generators, wire them and label every port on metal1 or metal3 (`make layouts` writes
build/layout/CELL.gds). The sizes are variables at the top of each script. The other cells are
simulated from their schematics.

| Cell | Placement | Area (um2) |
|---|---|---|
| ldo_error_amp | the pair's 16 fingers in two rows, ABBAABBA over BAABBAAB, with end dummies and the tail between the rows; the load's 32 fingers interdigitated ABAB in one row with end dummies; Cc as ten 30 x 30 um MIM units, top plates on gate, joined on metal4 down each column; a p-tap ring round the pair and an n-tap ring round the load | 19751 |
| ldo_mode_mirror | every 8 um unit, the diode's included, is the middle finger of three on a diffusion of its own, so that each gate has the same distances to its diffusion's ends: the low-power stack in the bottom row, the high-speed unit beside the diode in the middle row, the rest of the stack on top, end dummies on every row; the mode switch outside the array; a p-tap ring and a tap column | 1455 |

![ldo_error_amp](doc/ldo_error_amp_layout.png)

![ldo_mode_mirror](doc/ldo_mode_mirror_layout.png)

The pictures are made from the built GDS by doc/layout_pictures.py (`make pictures`), which wrote
the committed files. runs/mode_mirror_stress records the mirror's tail with the drawn fingers'
stress distances (sa, sb), which neither the schematic nor the extraction passes: the earlier drawing's
lone diode moved both tails by 35 to 54 %, the present one by under 0.1 %.

## Results

Every figure below comes from the run `signoff run signoff/ldo.toml` on the committed circuit, in
which the amplifier and the mode mirror are their extracted layouts (capacitance only) and the other
cells are schematic netlists with junction areas and estimated wire loads. The corners are tt
(27 C, 1.8 V), ss_cold (ss, -40 C, 1.6 V, res and cap high) and ff_hot (ff, 85 C, 1.95 V, res and cap
low); the wake-up, the inrush and ilim's start-up are also run at 1.6, 1.8 and 1.95 V at each corner,
and the figure given is the worst of the three. Mismatch figures are the range of 20 fixed-seed
samples at each corner.

| Figure | Bench | Specification | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Settled error through a duty cycle (mV) | duty_cycle | 50 max | 1.12 | 0.59 | 1.87 |
| Lowest settled output, 1.6 and 1.95 V (V) | regulation | 1.15 min | 1.2006 | 1.2003 | 1.2010 |
| Highest settled output, 1.6 and 1.95 V (V) | regulation | 1.25 max | 1.2021 | 1.2014 | 1.2029 |
| Settled output, mismatch (V) | regulation | 1.15 to 1.25 | 1.1970 to 1.2040 | 1.1966 to 1.2033 | 1.1974 to 1.2048 |
| Phase margin, high speed 0.5 to 2 mA (deg) | stability | 45 min | 69.3 | 69.5 | 68.3 |
| Phase margin, high speed at 0.1 mA (deg) | stability | 45 min, own row | 59.3 | 62.0 | 58.7 |
| Phase margin, low power 0 to 0.5 mA (deg) | stability | 45 min | 60.1 | 57.4 | 61.5 |
| Phase margin of the current limit (deg) | current_limit | 45 min | 104.5 | 96.3 | 124.1 |
| Trip current of the current limit, mismatch (mA) | current_limit | 3.0 to 5.0, own row | 3.66 to 3.98 | 3.19 to 3.51 | 4.31 to 4.63 |
| Settled current into 1 ohm from vout (mA) | short_circuit | 5 max, own row | 3.33 | 3.12 | 3.75 |
| Undershoot, 0.5 to 2 mA in 1 us (mV) | load_step | 180 max | 31.4 | 24.7 | 36.3 |
| Wake-up to 2 %, 600 ohm, worst of 1.6 to 1.95 V (us) | wake | 5 max | 3.08 | 3.55 | 2.41 |
| Inrush during wake-up, worst of 1.6 to 1.95 V (mA) | wake | 6 max | 2.97 | 2.96 | 2.94 |
| PSRR at 10 kHz, 2 mA (dB) | psrr | 34 min | 41.05 | 41.41 | 41.18 |
| PSRR at 10 kHz, 2 mA, 85 C (dB) | psrr | 34 min, own row | | 39.03 | |
| Quiescent current, low power, no load (uA) | quiescent | 30 max | 21.9 | | |
| Ground current, high speed, 0.5 mA (uA) | quiescent | 150 max | 33.3 | | |
| Divider current at 1.2 V (uA) | divider | 5 to 10 | 7.52 | 6.85 | 8.47 |
| Bias start-up, from en and a 1 us supply ramp (us) | bias_start | 2 max | 0.07 | 0.26 | 0.04 |
| Start-up of ilim, worst of 1.6 to 1.95 V (us) | bias_start | 1 max, own row | 0.28 | 0.46 | 0.14 |
| Bias start-up after a 10 ms supply ramp (us) | bias_ramp | 2 max, own row | 0 | 0 | 0 |
| Output peak on a 1 us supply ramp, en high (V) | bias_start | 1.35 max, own row | 1.294 | 1.273 | 1.308 |
| Lowest output through both mode handovers (V) | handover | 1.15 min, own row | 1.170 | 1.176 | 1.165 |
| Highest output through both mode handovers (V) | handover | 1.25 max, own row | 1.234 | 1.227 | 1.239 |
| Gate boost's current in regulation, mismatch (nA) | regulation | 10 max, own row | 0.003 | 0.000 | 0.32 |
| Lowest output, 0.5 mA load steps in low power (V) | lp_step | 1.15 min, own row | 1.023 | 1.044 | 1.009 |
| Highest output, 0.5 mA load steps in low power (V) | lp_step | 1.25 max, own row | 1.345 | 1.323 | 1.352 |
| Shutdown leakage at 85 C, worse of output floating and held at 0 V, read 150 to 200 us after the supply ramp (uA), stretch | shutdown | 2 max | 0.006 | 0.005 | 0.010 |
| Model's undershoot against the transistors' (%) | model | 20 max | 3.23 | 4.94 | 0.28 |
| Model's wake-up against the transistors' (%) | model | 15 max, own row | 3.24 | 0.90 | 3.21 |
| Model's undershoot, 0.5 to 2 mA in 1 us (mV) | model | 180 max, own row | 32.40 | 25.90 | 36.35 |
| Model's settled output before the step (V) | model | 1.15 to 1.25, own row | 1.2016 | 1.2014 | 1.2022 |

The 85 C PSRR row is run at ss_cold with the temperature at 85 C, and the shutdown row at 85 C at
every corner. The bias start-up after the slow ramp reads 0 because the bias reaches 90 % of its
current before the ramp reaches 98 % of the supply. High speed at no load, which nothing relies on,
read 29 to 31 degrees in the stability runs. The rows' margins are read with the extraction's
spurious coupling of metal4 over metal3 inside the MIM array (0.76 pF from gate to vout); without it
they are 0.7 to 1.0 degrees lower (runs/mim_coupling). The quiescent bench also prints the ground current in high speed
at 2 mA, 60.6 uA at tt, which no row holds; the short_circuit bench prints the supply's peak after
the short, 124.5 to 175.5 mA for under 0.4 us, while the limiter pulls up a gate that the output's fall
has coupled down through Cc.

The wake-up row is a wake in high speed into 600 ohm. A wake in low power with no load can take the
output above 1.25 V and takes much longer than 5 us to settle. While the gate boost's level node,
which nothing drives while en is low, settles after a power-up with en held low, the shutdown current
first rises above the stretch's 2 uA at ff_hot and then settles higher than the row's reading, so
the stretch is missed in that case.

The drawn cells are also signed off alone, each in a configuration of kind analog with DRC (the
kit's KLayout deck and Magic's full rules), LVS and rows on the block loaded by its next stage, in
the runs `signoff run signoff/ldo_error_amp.toml` and `signoff run signoff/ldo_mode_mirror.toml`
(extracted layout), both SIGNOFF PASS.

| Figure | Configuration | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Loop unity-gain frequency, Cc into the pass device, 2 mA (MHz) | ldo_error_amp | 0.7 min | 1.085 | 1.101 | 1.097 |
| Tail's floor, high speed, iref 1 uA, mismatch (uA) | ldo_mode_mirror | 0.9 to 1.4 | 1.044 to 1.170 | 1.003 to 1.148 | 1.075 to 1.185 |
| Tail current, low power, iref 1 uA, mismatch (uA) | ldo_mode_mirror | 0.1 to 0.15 | 0.1233 to 0.1341 | 0.1186 to 0.1312 | 0.1281 to 0.1377 |

Outside CI, every bench was also run once at six crossings of the specification's ranges by
`make crossings`, recorded in runs/crossings with its misses in runs/crossings/misses.md.

Not met: the low-power load steps (lp_step, rows of the project's own), because a 0.5 mA step with
1 us edges inside low power moves the output by 0.15 to 0.2 V before the tail can slew the gate; the
gate boost helps the falling output but not the rising one, and the slope path that the plan gives
this case is the next step. Steps with much slower edges take the output outside 1.15 to 1.25 V too,
for the same reason, and no bench of the project runs them yet. Both rows stand in signoff/pending,
as does the shutdown stretch after a power-up with en held low.

## Model

model/ldo.va is a continuous-time Verilog-A model of the whole regulator for OpenVAF, with the top
level's ports. Its amplifier is a transconductance whose gm follows the tail, the tail being the
mode's floor plus the clamped copy of the pass current; the gate boost is a current into the gate
that fades in with the error at fb and out as a lagged switch on the copy's level, with the kick that
its own bias takes when the sink turns on; the pass device follows an exponential-to-square-law fit
of the gate drive with the threshold lowered by the drain, and a gate capacitance that follows the
drive; the divider with Cff, lags for the bias and the mirror, and a smooth current clamp that waits
for the start-up of the limiter's reference and follows vout complete it. The bench model of
signoff/ldo.toml (`python3 -m model.bench`) fits every parameter at the corner from block runs
through the corner's netlist (model/decks: the pass device alone; the bias, mode mirror and amplifier
in each mode; the tail copy; the gate boost with its level node's loads; the bias into the limiter
from en; the bias, limiter and pass device in limit at four loads), compiles the model with openvaf,
and runs benches/load_step.sp and benches/wake.sp with the transistors and with the model. In the
run `signoff run signoff/ldo.toml` (Results) the model's undershoot is within 4.9 % of the
transistors' and its wake-up within 3.3 % at every corner. `make duty-record` runs the fitted model
through long duty cycles, checks their first two cycles on the transistors, and records both in
runs/duty_record; the datasheet lists the fitted parameters and what the records show.

## Sign-off

The project needs the sign-off command `signoff`, installed on the machine. It judges three
configurations: signoff/ldo.toml (kind models, the whole regulator with the locked rows of
signoff/ldo.limits.toml and the project's own rows, the drawn cells extracted), and
signoff/ldo_error_amp.toml and signoff/ldo_mode_mirror.toml (kind analog, one drawn cell each, with
DRC, LVS and its block rows). Its last line is the verdict, and only SIGNOFF PASS is signed off.
While signoff/pending has rows, the verdict of signoff/ldo.toml is at best SIGNOFF OPEN. Its
rows without a colon name the parts of the plan not built yet (the slope boost, the line_step
bench, the pass array's layout and their planted faults) and the shutdown current after a power-up
with en held low, which no bench reads yet; the sign-off reads them as the project's own and judges
nothing by them.

Four faults are planted by the sign-off in a copy of the project. In signoff/ldo.toml the bias's
start-up injector is gated from gnd (tests/faults/bias_injector_grounded.patch) and the gate boost's
sink has its gate on gnd (tests/faults/gate_boost_sink_grounded.patch), both of which wake_time must
catch, and the divider's feedback and middle taps are swapped in ldo_pass
(tests/faults/divider_tap_swapped.patch), which the model bench fits, so that the model's own settled
output (row model_vout_high) must fail. In signoff/ldo_error_amp.toml the mirror load's diode
connection is left off the layout (tests/faults/error_amp_diode_open.patch), which LVS must catch.

## Use

The machine must have ngspice, xschem, Magic, netgen, KLayout and signoff on its path and the SKY130
kit under PDK_ROOT, openvaf for the model, and the Debian packages make, patch (with which the
sign-off plants its faults) and python3-venv. From a clean clone, each of the two commands below does
the whole set-up: the Makefile makes a virtual environment in build/venv with numpy and pytest from
PyPI (matplotlib too for the curves) and puts its bin first on the path of everything it runs, so
that the tests, the sizing, the curves, the duty record and the sign-off's Python benches all run
its python3. A user without a writable HOME gets one in build/home, where xschem keeps its settings.

    make signoff    # netlists the leaf cells, draws the layouts and runs the three sign-offs
    make test       # the same build, then the tests

`make sizing` reruns the joint sizing and writes its record to runs/sizing; with the wake-up scored
at four pairings, 40 individuals over 20 generations are estimated at about 41 minutes on eight cores
from one timed evaluation (the Makefile's note), and the recorded run predates that scoring.
`make crossings` runs every bench once at six crossings of the specification's ranges
and writes runs/crossings. `make pictures` redraws the layout pictures under doc/ (it needs the
klayout Python module, in PYTHON_EXE). `make curves` reruns the benches that the datasheet's curves
come from and redraws them under doc/. `make duty-record` fits the model at tt (DUTY_CORNER chooses
another corner) and records its long duty cycles, with two cycles on the transistors, in
runs/duty_record. runs/sense_ratio holds the sense ratio's mismatch run with its command, and
`python3 runs/mim_coupling/run.py` reruns the margins without the MIM array's spurious coupling. `bash .ci/run` is what CI runs: the
build, the tests, every configuration in signoff/, and the pending list. It installs make, patch and
python3-venv with apt-get where they are missing, and runs with an empty HOME.

| Folder | Holds |
|---|---|
| xschem | leaf schematics |
| spice | top level |
| layout | Magic Tcl scripts of the drawn cells |
| benches | one ngspice deck a bench, and step_margin.py, the current limit's margin from its step response |
| sizing | the optimizer: cost, adaptive genetic algorithm, ngspice runner, and the regulator's sizing problem |
| model | the Verilog-A model, its block decks, the fit and the model bench, and the duty-cycle record |
| signoff | configurations, locked limits and the pending list |
| runs | recorded runs: the sizing, the crossings, the model's duty cycles, the mirror's stress distances, the margins without the MIM coupling and the sense ratio's mismatch |
| doc | datasheet, design notes, design review, curves and layout pictures with their scripts |
| tests | pytest tests, their cases, and the planted faults |
