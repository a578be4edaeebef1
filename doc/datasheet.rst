kinstart-ldo datasheet
======================

kinstart-ldo is a dual-mode on-chip LDO for SKY130 that makes a 1.2 V always-on supply from 1.6 to
1.95 V, over -40 to 85 C, into 1 nF of MIM decoupling. In high speed into 600 ohm it wakes within
5 us of its enable pin. The mode pin selects low power for loads of 0 to 0.5 mA, where the regulator
draws about 22 uA, or high speed for 0.5 to 2 mA, where the loop is fast enough for 1 us load steps.
The enable pin serves duty-cycled use. The amplifier, the tail, the pass device and the compensation
were sized together by the adaptive genetic algorithm in sizing/, which runs ngspice on the whole
loop at five corners in both modes.

Design
------

The regulator is a PMOS-pass LDO with a two-stage Miller loop. The first stage is an nfet_01v8_lvt
pair with a PMOS mirror load, the second stage is the pass device (pfet_01v8, 2090 um at 0.25 um),
and the 18.6 pF Miller capacitor runs from the output to the pass gate. The pair's tail is the sum of
a floor that the mode pin sets and a copy of the pass current. The floor is 1.1 uA in high speed and
0.13 uA in low power. The copy is 1/118 of the pass current, taken by a sense device of four of the
pass device's fingers whose drain a common-gate PMOS holds at vout, and clamped near 22 uA so that
the tail stays under 30 uA during wake-up. Since the pass device stays in weak inversion, the output
pole moves with the pass current, and the copy moves the unity-gain frequency with it, so the phase
margin holds from no load to 2 mA and PSRR at 2 mA keeps its bandwidth.

A res_high_po divider of 160 kOhm sets the output at 0.9 V / 0.75 and is the regulator's minimum
load, with 0.4 pF of Cff across its upper unit. A beta-multiplier bias with a level-sensing start-up
feeds the mode mirror, the copy's cascode and clamp, the gate boost and the inrush limiter, and the
enable clamp holds the pass gate at vin while en is low or the bias has not started. The limiter's
own reference, ilim, is a sum of a CTAT and a PTAT part whose large output devices a level-sensed
kick pulls on while the sum is low, so that ilim is up within 0.5 us of en.

On wake-up the gate must fall by the pass device's threshold before any current flows, which the
floor alone would take 4 to 9 us to do. The gate boost compares fb with vref through a pair with a
built-in offset of about 90 mV at fb and, while the output is that far below its target and a
quarter of the copy shows less than about 0.4 mA in the pass device, sinks 33 uA from the gate. Once
the pass device conducts, the clamped tail slews the output up and the boost adds nothing to the
inrush. Its threshold lies beyond every static error of the loop, so in regulation it carries only
leakage (row gate_boost_idle).

The inrush limiter compares a sense device at 1/29.5 of the pass device, whose drain a cascode holds
at vout, with 128 units of ilim, and pulls the gate up with the excess, through a pull-up whose
current is bounded by a device at ilim's gate, so that the limiter does nothing before ilim is up.
56 of the units sit behind an lvt cascode whose gate is vout, so below about 0.6 V at vout the trip
folds to 72/128 of its value; this holds a short at the output under 5 mA, where the cascode can no
longer hold the sense drain at vout. The sense carries its copy of the pass current to ground only
while the limiter may act: a one-finger probe turns it on above about 2.7 mA and off below about
2.45 mA at tt, and an lvt device under vout turns it on in a short and during the wake-up.

::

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

The error amplifier and the mode mirror are drawn in Magic (layout/). The other six cells are
xschem schematics, and spice/ldo.spice is the top level.

Pins
----

========  =========  ======  ==========================================================
Pin       Direction  Domain  Description
========  =========  ======  ==========================================================
vin       supply             1.6 to 1.95 V
gnd       ground
vref      input      vin     0.9 V reference, gate load only
en        input      vin     high turns the regulator on, CMOS level
mode      input      vin     high selects high speed, CMOS level
vout      output             1.2 V into 1 nF of cap_mim_m3_1 and the load
========  =========  ======  ==========================================================

Operating conditions
--------------------

==========================  ==========================================================
Condition                   Range
==========================  ==========================================================
Supply vin                  1.6 to 1.95 V
Temperature                 -40 to 85 C
Output capacitor            1 nF of cap_mim_m3_1 (550 units of 30 by 30 um)
Load, low power             0 to 0.5 mA
Load, high speed            0.5 to 2 mA specified; phase margin held from 0.1 mA
Reference vref              0.9 V
Mode change                 mode falls while the load is still 0.5 mA or more, and rises
                            before the load exceeds 0.5 mA
==========================  ==========================================================

The mode rule lets high speed run below 0.5 mA between a mode rise and the load's rise, so its
phase margin is held from 0.1 mA by a row of the project's own. High speed at no load is printed by
the stability bench and relied on by nothing. A load step inside low power takes the output outside
1.15 to 1.25 V, with 1 us edges and with much slower edges too (see Not met).

Electrical characteristics
--------------------------

Every figure in this table comes from the run ``signoff run signoff/ldo.toml``, in which the
amplifier and the mode mirror are their extracted layouts (capacitance only) and the other six
cells are schematic netlists with junction areas and estimated wire loads. The corners are tt
(27 C, 1.8 V), ss_cold (ss, -40 C, 1.6 V, res and cap high) and ff_hot (ff, 85 C, 1.95 V, res and
cap low). Typical is tt. Minimum and maximum are taken over the three corners and, where a row says
so, over 20 fixed-seed mismatch samples at each corner. Every bench drives vin through 0.2 ohm, vref
through 10 kOhm, and en and mode through 1 kOhm, and loads vout with the 1 nF of MIM.

=========================================  ==========================  ======  ======  ======  ==============  ===============
Parameter                                  Conditions                  Min     Typ     Max     Specification   Bench
=========================================  ==========================  ======  ======  ======  ==============  ===============
Settled output (V)                         0 to 2 mA, both modes,      1.2003  1.2006  1.2029  1.15 to 1.25    regulation
                                           vin 1.6 and 1.95 V
Settled output, mismatch (V)               as above, 20 samples        1.1966          1.2048  1.15 to 1.25    regulation
Settled error through a duty cycle (mV)    wake, loads, mode change,   0.59    1.12    1.87    50 max          duty_cycle
                                           sleep, wake
Phase margin, high speed (deg)             0.5 to 2 mA                 68.3    69.3    69.5    45 min          stability
Phase margin, high speed (deg)             0.1 mA                      58.7    59.3    62.0    45 min (own)    stability
Phase margin, low power (deg)              0 to 0.5 mA                 57.4    60.1    61.5    45 min          stability
Phase margin of the inrush limiter (deg)   held in limit by 150 ohm    96.3    104.5   124.1   45 min          current_limit
Limiter trip, mismatch (mA)                20 samples                  3.19    3.83    4.63    3 to 5 (own)    current_limit
Short circuit, settled (mA)                1 ohm from vout, from       3.12    3.33    3.75    5 max (own)     short_circuit
                                           0.5 mA, supply current
Undershoot, high speed (mV)                0.5 to 2 mA in 1 us         24.7    31.4    36.3    180 max         load_step
Wake-up to 2 % (us)                        high speed, 600 ohm,        2.23    2.97    3.55    5 max           wake
                                           vin 1.6, 1.8 and 1.95 V
Inrush during wake-up (mA)                 as above                    2.90    2.95    2.97    6 max           wake
PSRR at 10 kHz (dB)                        high speed, 2 mA            41.05   41.05   41.41   34 min          psrr
PSRR at 10 kHz, 85 C (dB)                  ss, 1.6 V, res and cap      39.03                   34 min (own)    psrr
                                           high, 2 mA
Quiescent current, low power (uA)          no load, tt                         21.9            30 max          quiescent
Ground current, high speed (uA)            0.5 mA, tt                          33.3            150 max         quiescent
Ground current, high speed (uA)            2 mA, tt                            60.6                            quiescent
Divider current (uA)                       vout 1.2 V                  6.85    7.52    8.47    5 to 10         divider
Bias start-up (us)                         from en and a 1 us ramp     0.04    0.07    0.26    2 max           bias_start
Start-up of ilim (us)                      from en and a 1 us ramp,    0.04    0.12    0.46    1 max (own)     bias_start
                                           vin 1.6, 1.8 and 1.95 V
Bias start-up after a 10 ms ramp (us)      en tied to vin              0       0       0       2 max (own)     bias_ramp
Output peak on a 1 us supply ramp (V)      en tied to vin, no load     1.273   1.294   1.308   1.35 max (own)  bias_start
Lowest output through mode handovers (V)   mode changed at 0.5 mA      1.165   1.170   1.176   1.15 min (own)  handover
Highest output through mode handovers (V)  mode changed at 0.5 mA      1.227   1.234   1.239   1.25 max (own)  handover
Gate boost's current in regulation (nA)    settled, both modes, 20     0.000   0.003   0.32    10 max (own)    regulation
                                           samples
Lowest output, low-power load steps (V)    0.5 mA steps, 1 us edges    1.009   1.023   1.044   1.15 min (own), lp_step
                                                                                               not met
Highest output, low-power load steps (V)   0.5 mA steps, 1 us edges    1.323   1.345   1.352   1.25 max (own), lp_step
                                                                                               not met
Shutdown leakage at 85 C (uA)              en low, output floating     0.005   0.006   0.010   2 max, stretch  shutdown
                                           and held at 0 V, worse,
                                           read 150 to 200 us after
                                           the supply ramp
=========================================  ==========================  ======  ======  ======  ==============  ===============

Typ is the tt reading, Min and Max the lowest and highest over the corners (and samples where the
conditions say so). The limiter's typical trip is the nominal tt reading, and the wake-up's and
ilim's typical are tt at 1.8 V; the settled output's typical is tt's lowest reading, and its highest
at tt is 1.2021 V. Rows marked own are the project's, not the specification's; the ground
current at 2 mA is printed and held by no row. High speed at no load read 29 to 31 degrees of margin
and is relied on by nothing. The margins include the extraction's spurious 0.76 pF of metal4 over metal3
between gate and vout inside the MIM array; without it they are 0.7 to 1.0 degrees lower
(runs/mim_coupling).

The wake-up row is a wake in high speed into 600 ohm. A wake in low power with no load can take the
output above 1.25 V and takes much longer than 5 us to settle. While the gate boost's level node,
which nothing drives while en is low, settles after a power-up with en held low, the shutdown current
first rises above the stretch's 2 uA at ff_hot and then settles higher than the row's reading, so
the stretch is missed in that case.

The two drawn cells are also signed off alone, on their extracted layouts, in the runs
``signoff run signoff/ldo_error_amp.toml`` and ``signoff run signoff/ldo_mode_mirror.toml``.

=====================================  ================================  ======  ======  ======  ===========
Parameter                              Conditions                        Min     Typ     Max     Limit
=====================================  ================================  ======  ======  ======  ===========
Loop unity-gain frequency (MHz)        Cc into the pass device, 2 mA     1.085   1.085   1.101   0.7 min
Tail's floor, high speed (uA)          iref 1 uA, with mismatch          1.003   1.118   1.185   0.9 to 1.4
Tail current, low power (uA)           iref 1 uA, with mismatch          0.1186  0.1300  0.1377  0.1 to 0.15
=====================================  ================================  ======  ======  ======  ===========

Curves
------

Each curve is made by doc/curves.py (``make curves``) from the runs that its caption names. The
script reruns the deck that ``signoff sim`` prepared, with the waveforms written out, so the
amplifier and the mode mirror are extracted and the other cells schematic, as in the table.

.. figure:: curve_wake.png

   Wake-up in high speed into 600 ohm at the three corners, each at its own supply: en, the output
   and the pass gate (dashed), and the supply current, from ``signoff sim signoff/ldo.toml wake
   --corner tt,ss_cold,ff_hot``.

.. figure:: curve_load_step.png

   High-speed load step from 0.5 to 2 mA with 1 us edges at the three corners, from
   ``signoff sim signoff/ldo.toml load_step --corner tt,ss_cold,ff_hot``.

.. figure:: curve_loop_gain.png

   Loop gain by Tian's double injection at fb, high speed at ff_hot (0.1, 0.5 and 2 mA) and low
   power at ss_cold (0, 0.1 and 0.5 mA), each mode's worst corner, from
   ``signoff sim signoff/ldo.toml stability --corner ff_hot,ss_cold``.

.. figure:: curve_psrr.png

   PSRR in high speed at 2 mA at the three corners, from
   ``signoff sim signoff/ldo.toml psrr --corner tt,ss_cold,ff_hot``.

.. figure:: curve_load_regulation.png

   Settled output against load in both modes at the three corners, from doc/curves/load_regulation.sp
   run with the header and netlist of ``signoff sim signoff/ldo.toml load_step``.

.. figure:: curve_ground_current.png

   Ground current (supply current less the load) against load in both modes at the three corners,
   from the same run as the settled output. The limiter's sense carries its copy of the pass current
   only above about 2.45 mA, so it adds nothing up to 2 mA.

.. figure:: curve_model.png

   The fitted model over the transistors at tt: the high-speed load step and the wake-up, from the
   model bench's own runs in ``signoff sim signoff/ldo.toml model --corner tt``.

.. figure:: ldo_error_amp_layout.png

   Error amplifier layout (19751 um2), from layout/ldo_error_amp.tcl by doc/layout_pictures.py.

.. figure:: ldo_mode_mirror_layout.png

   Mode mirror layout (1455 um2), from layout/ldo_mode_mirror.tcl by doc/layout_pictures.py.

Behavioural model
-----------------

model/ldo.va is a continuous-time Verilog-A model of the whole regulator for OpenVAF, with the top
level's ports (vin, gnd, vref, en, mode, vout). It uses no event functions. The amplifier is a
transconductance whose gm is one curve of the tail in both modes, the tail being the mode's floor
plus the copy of the pass current, which is the pass device's own equation at 1/N with its drain held
up at a floor, clamped smoothly. The gate boost is a current into the gate that fades in with the
error at fb (tanh) and out as a level node, slewed by the copy, passes its release through a switch
with a threshold and a lag; each turn-on of the sink kicks the boost's own bias, as the transistors'
does. Half the input signal passes the mirror through one pole. The pass current is k (F^2 - R^2),
with F and R the forward and reverse inversion terms 2 n Vt ln(1 + exp((Vsg - Vth) / 2 n Vt)), the
threshold lowered by the drain voltage, and its gate-source capacitance a function of the drive. The
current limit is a smooth clamp whose trip follows vout and which waits for the limiter's reference:
a lag for ilim's gate line and a second for ilim itself, so that the limit does not act while the
reference is down. The divider carries Cff and the pair's input capacitance. The enable drives a
first-order lag for the bias, whose hold releases the gate clamp, and a second for the mirror that
starts when the bias has reached 90 % of its current.

The model bench (bench model of signoff/ldo.toml, ``python3 -m model.bench``) fits every parameter
at the corner from block simulations through the corner's netlist (model/decks), compiles the model
with openvaf, and runs benches/load_step.sp and benches/wake.sp once with the transistors and once
with the model. The main parameters of the run ``signoff run signoff/ldo.toml`` (each corner's
model_parameters.json in the bench's folder):

==============================  ===========================================  ============  ============  ============
Parameter                       Fitted from                                  tt            ss_cold       ff_hot
==============================  ===========================================  ============  ============  ============
tail_high, tail_low             bias, mirror and amplifier, the bench's      1.081 uA,     0.944 uA,     1.264 uA,
                                own source on the tail port                  0.126 uA      0.110 uA      0.148 uA
copy_ratio, copy_clamp          tail copy with the gate swept, 1.2 V out     118.5,        122.7,        115.7,
                                                                             22.2 uA       20.4 uA       25.2 uA
copy_drain_floor                the same at 0.1 V out                        0.93 V        1.00 V        0.82 V
pair_specific_current,          output current against fb at six tails       17.9 uA,      13.3 uA,      22.9 uA,
pair_slope                                                                   1.35          1.44          1.32
output_resistance               output current against the gate, 11.6 uA     0.638 MOhm    0.430 MOhm    0.724 MOhm
mirror_pole                     transconductance against frequency           10.9 MHz      11.7 MHz      10.7 MHz
miller_cap                      amplifier's ac current into vout             19.0 pF       21.2 pF       16.9 pF
boost_current, boost_offset     gate boost with fb swept                     32.9 uA,      29.4 uA,      37.4 uA,
                                                                             114 mV        101 mV        127 mV
boost_release                   gate boost with the level current swept      0.98 uA       0.83 uA       1.17 uA
level_threshold, kick           the level node stepped with its loads        0.68 V,       0.59 V,       0.75 V,
                                                                             1.63          1.55          1.74
pass_k, pass_threshold,         pass current against gate drive at           0.884,        0.802,        0.512,
pass_slope                      1.2 V out                                    1.028 V,      1.135 V,      0.863 V,
                                                                             2.22          2.20          2.06
pass_dibl                       curves at two output voltages                0.026         0.025         0.028
pass_gate_source_cap,           gate capacitance against drive               2.16 pF,      2.23 pF,      2.12 pF,
pass_gate_source_cap_off                                                     1.10 pF       1.00 pF       1.18 pF
divider_resistance,             pass cell with vin at vout                   160 kOhm,     175 kOhm,     142 kOhm,
divider_feedforward_cap                                                      0.41 pF       0.46 pF       0.36 pF
current_limit, limit_foldback   current held into 150, 250, 75 and 25 ohm    2.94 mA,      2.73 mA,      3.83 mA,
                                while the limiter acts, the model's clamp    0.39 /V       0.38 /V       0.31 /V
reference_line_delay,           ilim's rise after en, the bias into the      43 ns,        147 ns,       0 ns,
reference_delay                 limiter                                      3 ns          9 ns          163 ns
start_delay, mirror_delay       bias current to 90 % after en, and the       79 ns,        127 ns,       108 ns,
                                tail's rise after it, / ln 10                79 ns         134 ns        15 ns
==============================  ===========================================  ============  ============  ============

The current_limit parameter is the current that the limiter holds into 150 ohm, which sits below its
trip in regulation (3.2 to 4.6 mA in the electrical table), since at 0.4 to 0.57 V the trip has
folded; limit_foldback is its slope against vout. The model leaves out the wire loads of the top
level and the limiter's sense current, and its pass current is not fitted below 5 uA, so it does not
model shutdown leakage.

====================================  ========  ========  ========  ==================
High-speed load step and wake-up      tt        ss_cold   ff_hot    Limit
====================================  ========  ========  ========  ==================
Transistors, undershoot (mV)          31.39     24.68     36.25
Model, undershoot (mV)                32.40     25.90     36.35     180 max (own)
Model against transistors (%)         3.23      4.94      0.28      20 max
Model, settled output (V)             1.2016    1.2014    1.2022    1.15 to 1.25 (own)
Transistors, wake-up (us)             2.97      3.55      2.23
Model, wake-up (us)                   3.07      3.58      2.30
Model's wake-up against the           3.24      0.90      3.21      15 max (own)
transistors' (%)
====================================  ========  ========  ========  ==================

The model's inrush reads 2.72 to 2.74 mA against the transistors' 2.90 to 2.95 mA, since the tail
copy's clamp lets the copy reach 23 to 24 uA during the ramp, which the model does not follow.

Long duty cycles
----------------

``make duty-record`` runs the fitted model through 1000 wake and sleep cycles in each mode at one
corner and records them in runs/duty_record (CORNER.md, and CORNER.json with the fitted parameters
and every cycle's figures). Each cycle is 300 us with en high for 60 us. The high-speed set wakes
into 600 ohm and steps to 0.5 mA 30 us after en. The low-power set wakes in high speed into 0.5 mA,
lowers mode at 15 us and steps to 0.1 mA at 20 us. The sleeping load pulls the output to ground, so
every wake starts from 0 V. A cycle fails when the output leaves 1.15 to 1.25 V at any time between
its wake and en falling, and failing cycles stay in the record with their figures. Each record was
made by ``make duty-record DUTY_CORNER=CORNER`` and comes from the model; the same target runs the
first two cycles of each set on the transistors and writes them beside the record
(CORNER_transistors.md).

=============================  ===========  ===========  ===========
Figure                         tt           ss_cold      ff_hot
=============================  ===========  ===========  ===========
Wake-up, high speed (us)       3.04 to      3.54 to      2.10 to
                               3.19         3.70         2.40
Wake-up, low-power set (us)    3.91 to      5.12 to      2.96 to
                               4.01         5.18         3.03
Output after the wake, high    1.169 to     1.152 to     1.156 to
speed set (V)                  1.237        1.230        1.241
Output after the wake, low     1.152 to     1.159 to     1.152 to
power set (V)                  1.263        1.250        1.271
Worst settled error (mV)       1.75         1.45         2.45
Supply awake, high speed (uA)  1252         1239         1276
Supply asleep, high speed      0.25         0.27         0.33
set (uA)
Supply over the cycle, high    251          248          256
speed (uA)
Supply over the cycle, low     54.9         54.3         55.5
power (uA)
Failed cycles, high speed set  0            0            0
Failed cycles, low-power set   1000         1000         1000
Transistors' first two wakes,  3.04, 2.91   3.83, 3.36   2.40, 2.11
high speed (us)
Transistors' first two wakes,  3.69, 3.85   5.10, 5.05   2.90, 2.90
low-power set (us)
Transistors' failed cycles of  2            2            2
the low-power set, of two
=============================  ===========  ===========  ===========

At tt and ff_hot every cycle of the low-power set fails the same way, in the model and in the
transistors' two cycles: 21 us after en, 1 us after its load steps from 0.5 to 0.1 mA inside low
power, the output rises above 1.25 V (1.263 and 1.271 V in the model, 1.261 and 1.269 V on the
transistors), which is the lp_step failure. At ss_cold the same set wakes in high speed into a
0.5 mA current load in 5.12 to 5.18 us in the model and 5.10 and 5.05 us on the transistors, over
the 5 us that the record applies to every wake, and fails every cycle for it. The specification's
wake-up is into 600 ohm, which the wake bench holds at 3.55 us at ss_cold; a wake into 0.5 mA at
ss_cold is slower, no row holds it, and its cause has not been run down. The model's wake in the duty deck lies -5.9 to +8.6 % from the transistors'
cycle for cycle. The high-speed set has no failure at any corner.

Not met
-------

The following stand open in signoff/pending.

- Low-power load steps with 1 us edges (lp_step, the project's rows): the output falls to 1.009 V
  and rises to 1.352 V at ff_hot (1.023 and 1.345 V at tt, 1.044 and 1.323 V at ss_cold). The tail's
  copy at 1/118 gives only a few uA at these loads, and the gate boost helps only the falling step.
  Steps with much slower edges take the output outside 1.15 to 1.25 V too, for the same reason, and
  no bench of the project runs them yet. The same step inside the duty record's low-power set fails
  its cycles (see above).
- Shutdown current after a power-up with en held low (the stretch): it rises above 2 uA at ff_hot
  while the gate boost's level node settles (see Electrical characteristics). No bench reads it yet,
  so this row has no figure.
