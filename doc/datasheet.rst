kinstart-ldo datasheet
======================

kinstart-ldo is a dual-mode on-chip LDO for SKY130 that makes a 1.2 V always-on supply from 1.6 to
1.95 V, over -40 to 85 C, into 1 nF of MIM decoupling. It wakes within 5 us of its enable pin. The
mode pin selects low power for loads of 0 to 0.5 mA, where the regulator draws 14 uA, or high speed
for 0.5 to 2 mA, where the loop is fast enough for 1 us load steps. The enable pin serves
duty-cycled use. The error amplifier and its mode mirror were sized by the adaptive genetic
algorithm in sizing/, which runs ngspice on the whole loop at six corners in both modes.

Design
------

The regulator is a PMOS-pass LDO with a two-stage Miller loop. The first stage is an nfet_01v8_lvt
pair with a PMOS mirror load, the second stage is the pass device (pfet_01v8, 2200 um at 0.15 um),
and the 22 pF Miller capacitor runs from the output to the pass gate. The mode pin scales only the
first stage's tail current, about 25 uA in high speed and 0.13 uA in low power, so one loop serves
both modes. A res_high_po divider of 160 kOhm sets the output at 0.9 V / 0.75 and is the
regulator's minimum load. A beta-multiplier bias with a level-sensing start-up feeds the mode
mirror and the inrush limiter, and the enable clamp holds the pass gate at vin while en is low or
the bias has not started.

::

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

The error amplifier and the mode mirror are drawn in Magic (layout/). The other four cells are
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
Load, high speed            0.5 to 2 mA
Reference vref              0.9 V
Mode change                 mode falls while the load is still 0.5 mA or more, and rises
                            before the load exceeds 0.5 mA
==========================  ==========================================================

Load steps inside low power must be slower than 1 us (see Not met).

Electrical characteristics
--------------------------

Every figure in this table comes from the run ``signoff run signoff/ldo.toml``, in which the
amplifier and the mode mirror are their extracted layouts (capacitance only) and the other four
cells are schematic netlists with junction areas and estimated wire loads. The corners are tt
(27 C, 1.8 V), ss_cold (ss, -40 C, 1.6 V, res and cap high) and ff_hot (ff, 85 C, 1.95 V, res and
cap low). Typical is tt. Minimum and maximum are taken over the three corners and, where a row says
so, over 20 fixed-seed mismatch samples at each corner. Every bench drives vin through 0.2 ohm, vref
through 10 kOhm, and en and mode through 1 kOhm, and loads vout with the 1 nF of MIM.

=========================================  ==========================  ======  ======  ======  ==============  ===============
Parameter                                  Conditions                  Min     Typ     Max     Specification   Bench
=========================================  ==========================  ======  ======  ======  ==============  ===============
Settled output (V)                         0 to 2 mA, both modes,      1.1980  1.1986  1.2172  1.15 to 1.25    regulation
                                           vin 1.6 and 1.95 V
Settled output, mismatch (V)               as above, 20 samples        1.1956          1.2188  1.15 to 1.25    regulation
Settled error through a duty cycle (mV)    wake, loads, mode change,   7.24    7.89    7.89    50 max          duty_cycle
                                           sleep, wake
Phase margin, high speed (deg)             0.5 to 2 mA                 47.9    49.5    53.2    45 min          stability
Phase margin, low power (deg)              0 to 0.5 mA                 67.9    68.8    81.9    45 min          stability
Phase margin of the inrush limiter (deg)   held in limit by 150 ohm    81.6    89.7    98.1    45 min          current_limit
Limiter trip, mismatch (mA)                20 samples                  3.17            4.34    3 to 5 (own)    current_limit
Undershoot, high speed (mV)                0.5 to 2 mA in 1 us         16.4    19.7    21.6    180 max         load_step
Wake-up to 2 % (us)                        high speed, 600 ohm         1.71    2.57    3.51    5 max           wake
Inrush during wake-up (mA)                 high speed, 600 ohm         2.64    2.71    2.77    6 max           wake
PSRR at 10 kHz (dB)                        high speed, 2 mA            39.0    41.8    42.2    34 min          psrr
PSRR at 10 kHz, 85 C (dB)                  ss, 1.6 V, res and cap      39.4                    34 min (own)    psrr
                                           high, 2 mA
Quiescent current, low power (uA)          no load, tt                         14.4            30 max          quiescent
Ground current, high speed (uA)            0.5 mA, tt                          44.8            150 max         quiescent
Divider current (uA)                       vout 1.2 V                  6.85    7.52    8.47    5 to 10         divider
Bias start-up (us)                         from en and a 1 us ramp     0.03    0.06    0.25    2 max           bias_start
Bias start-up after a 10 ms ramp (us)      en tied to vin              0       0       0       2 max (own)     bias_ramp
Output peak on a 1 us supply ramp (V)      en tied to vin, no load     1.277   1.286   1.294   1.35 max (own)  bias_start
Output through mode handovers (V)          mode changed at 0.5 mA      1.186   1.186   1.227   1.15 to 1.25    handover
                                                                                               (own)
Output through low-power load steps (V)    0.5 mA steps, 1 us edges    0.930   0.942   1.436   1.15 to 1.25    lp_step
                                                                                               (own), not met
Shutdown leakage at 85 C (uA)              en low                      0.30    2.93    8.03    2 max, stretch  shutdown
                                                                                               not met
=========================================  ==========================  ======  ======  ======  ==============  ===============

For the output through mode handovers and through low-power load steps, Min is the lowest output
and Max the highest, and Typ gives the lowest at tt. Rows marked own are the project's, not the
specification's.

The two drawn cells are also signed off alone, on their extracted layouts, in the runs
``signoff run signoff/ldo_error_amp.toml`` and ``signoff run signoff/ldo_mode_mirror.toml``.

=====================================  ================================  ======  ======  ======  =========
Parameter                              Conditions                        Min     Typ     Max     Limit
=====================================  ================================  ======  ======  ======  =========
Loop unity-gain frequency (MHz)        Cc into the pass device, 2 mA     1.212   1.268           0.7 min
Tail current, high speed (uA)          iref 1 uA, with mismatch          23.06   25.05   26.33   20 to 30
Tail current, low power (uA)           iref 1 uA, with mismatch          0.1212  0.1304  0.1393  0.1 to 0.15
=====================================  ================================  ======  ======  ======  =========

Curves
------

Each curve is made by doc/curves.py (``make curves``) from the runs that its caption names. The
script reruns the deck that ``signoff sim`` prepared, with the waveforms written out, so the
amplifier and the mode mirror are extracted and the other cells schematic, as in the table.

.. figure:: curve_wake.png

   Wake-up in high speed into 600 ohm at tt: en, the pass gate, the output and the supply current,
   from ``signoff sim signoff/ldo.toml wake --corner tt``. The bump before en is the output's
   coupling through the pass device while the 1 us supply ramp outruns the gate.

.. figure:: curve_load_step.png

   High-speed load step from 0.5 to 2 mA with 1 us edges at the three corners, from
   ``signoff sim signoff/ldo.toml load_step --corner tt,ss_cold,ff_hot``.

.. figure:: curve_loop_gain.png

   Loop gain broken at fb, high speed at ff_hot and low power at ss_cold (each mode's worst
   corner), from ``signoff sim signoff/ldo.toml stability --corner ff_hot,ss_cold``.

.. figure:: curve_psrr.png

   PSRR in high speed at 2 mA at the three corners, from
   ``signoff sim signoff/ldo.toml psrr --corner tt,ss_cold,ff_hot``. It falls below 34 dB above
   about 25 kHz at every corner.

.. figure:: curve_load_regulation.png

   Settled output against load in both modes at the three corners, from doc/curves/load_regulation.sp
   run with the header and netlist of ``signoff sim signoff/ldo.toml load_step``. The output is about
   4 mV higher in high speed than in low power at 0.5 mA.

.. figure:: ldo_error_amp_layout.png

   Error amplifier layout (20401 um2), from layout/ldo_error_amp.tcl by doc/layout_pictures.py.

.. figure:: ldo_mode_mirror_layout.png

   Mode mirror layout (1518 um2), from layout/ldo_mode_mirror.tcl by doc/layout_pictures.py.

Behavioural model
-----------------

model/ldo.va is a continuous-time Verilog-A model of the whole regulator for OpenVAF, with the top
level's ports (vin, gnd, vref, en, mode, vout). It uses no event functions. The amplifier is a
transconductance whose output current is tail tanh(x / tail), where x is gm times the input
difference plus the output conductance times the gate's move from its reference. Half the input
signal passes the mirror through one pole. Gate currents fade near vin and near a 0.2 V floor, so
the gate stays inside the rails. The pass current is k (F^2 - R^2), with F and R the forward and
reverse inversion terms 2 n Vt ln(1 + exp((Vsg - Vth) / 2 n Vt)), the threshold lowered by the drain
voltage, and a smooth clamp at the current limit. The enable drives a first-order lag for the bias,
which releases a clamp conductance from the gate to vin, and a second for the mirror, which scales
the tail.

The model bench (bench model of signoff/ldo.toml, ``python3 -m model.bench``) fits every parameter
at the corner from three block simulations through the corner's netlist (model/decks), compiles the
model with openvaf, and runs benches/load_step.sp once with the transistors and once with the model.

==============================  ===========================================  ============  ============  ============
Parameter                       Fitted from                                  tt            ss_cold       ff_hot
==============================  ===========================================  ============  ============  ============
tail_high, tail_low             bias, mirror and amplifier, the bench's      24.31 uA,     21.15 uA,     28.12 uA,
                                own source on the tail port                  0.1261 uA     0.1104 uA     0.1485 uA
gm_high, gm_low                 output current against fb, gate held         269.2 uS,     271.3 uS,     272.2 uS,
                                                                             1.943 uS      2.120 uS      1.929 uS
output_resistance_high, _low    output current against the gate              0.330 MOhm,   0.274 MOhm,   0.326 MOhm,
                                                                             46.6 MOhm     37.1 MOhm     44.6 MOhm
mirror_pole_high, _low          transconductance against frequency           18.8 MHz,     18.6 MHz,     19.3 MHz,
                                                                             301 kHz       276 kHz       310 kHz
miller_cap                      amplifier's ac current into vout             22.8 pF       25.5 pF       20.3 pF
pass_k, pass_threshold,         pass current against gate drive at           10.4,         4.06,         5.20,
pass_slope                      1.2 V out, 50 uA to 6 mA                     1.100 V,      1.148 V,      0.928 V,
                                                                             2.52          2.44          2.52
pass_dibl                       curves at 1.1 and 1.3 V out                  0.130         0.094         0.189
pass_gate_source_cap,           ac at the gate, 1.25 mA                      1.63 pF,      1.63 pF,      1.66 pF,
pass_gate_drain_cap                                                          0.53 pF       0.57 pF       0.51 pF
divider_ratio,                  pass cell with vin at vout                   0.75,         0.75,         0.75,
divider_resistance                                                           160 kOhm      175 kOhm      142 kOhm
current_limit                   bias, limiter and pass, 150 ohm, gate        4.77 mA       4.98 mA       5.04 mA
                                sunk by the high-speed tail
start_delay                     bias current to 90 % after en, / ln 10       87 ns         104 ns        80 ns
mirror_delay                    tail's 90 % less the bias's, / ln 10         273 ns        338 ns        219 ns
offset_high, offset_low         fb where the output current is zero          3.45 mV,      2.73 mV,      5.11 mV,
                                                                             1.44 mV       0.22 mV       3.32 mV
offset_gate_drive_high, _low    vin less the gate voltage of 1.25 and        0.704 V,      0.950 V,      0.433 V,
                                0.25 mA, where the offsets are read          0.599 V       0.868 V       0.307 V
amplifier_output_cap            amplifier's ac current into the gate         0.18 pF       0.18 pF       0.18 pF
supply_current_high, _low       bias, mirror and amplifier from vin          29.0 uA,      24.9 uA,      33.7 uA,
                                                                             5.74 uA       4.60 uA       7.09 uA
==============================  ===========================================  ============  ============  ============

The parameters above come from the run ``signoff run signoff/ldo.toml`` (each corner's
model_parameters.json in the bench's folder), and mirror_delay from the model bench runs that
``make duty-record`` made at each corner, which fitted the same values for the others. The fitted pass current is within 2.5, 2.7 and 2.4 %
of the transistor's from 0.1 to 4 mA at tt, ss_cold and ff_hot. The model leaves out the wire loads
of the top level, the limiter's sense current and the clamp's own current, and its pass current is
not fitted below 50 uA, so it does not model shutdown leakage. Five parameters are set, not fitted:
the gate floor (0.2 V), the gate's closest approach to vin (0.1 V), the width of the en and mode
thresholds (0.05 V, at vin / 2), the enable clamp's conductance (1 mS) and the limit's sharpness (4).

=================================  ========  ========  ========  ==================
High-speed load step, 0.5 to 2 mA  tt        ss_cold   ff_hot    Limit
=================================  ========  ========  ========  ==================
Transistors, undershoot (mV)       19.72     16.37     21.62
Model, undershoot (mV)             18.96     15.63     20.85     180 max (own)
Model against transistors (%)      -3.84     -4.52     -3.55     20 max
Model, settled output (V)          1.2055    1.2045    1.2079    1.15 to 1.25 (own)
=================================  ========  ========  ========  ==================

Long duty cycles
----------------

``make duty-record`` runs the fitted model through 1000 wake and sleep cycles in each mode at one
corner and records them in runs/duty_record (CORNER.md, and CORNER.json with the fitted parameters
and every cycle's figures). Each cycle is 300 us with en high for 60 us. The high-speed set wakes
into 600 ohm and steps to 0.5 mA 30 us after en. The low-power set wakes in high speed into 0.5 mA,
lowers mode at 15 us and steps to 0.1 mA at 20 us, because a wake with mode low takes about 350 us.
The sleeping load pulls the output to ground, so every wake starts from 0 V. Each record was made by
``make duty-record DUTY_CORNER=CORNER`` and comes from the model.

=============================  ===========  ===========  ===========
Figure                         tt           ss_cold      ff_hot
=============================  ===========  ===========  ===========
Wake-up, high speed (us)       2.41         3.34         1.67
Wake-up, low-power set (us)    2.33         3.26         1.63
Worst settled error (mV)       21.1         15.3         23.9
Supply awake, high speed (uA)  1268         1239         1294
Supply asleep (uA)             0.59         0.34         92.3
Supply over the cycle, high    254          248          333
speed (uA)
Supply over the cycle, low     54.3         52.9         122.5
power (uA)
Failures in 2000 cycles        0            0            0
=============================  ===========  ===========  ===========

The wake times of each set spread by under 10 ns over the 1000 cycles. The worst settled error is
the low-power set's, what is left of its 0.5 to 0.1 mA step 40 us later. The model wakes 2 to 6 %
sooner than the transistors (2.41 against 2.57 us at tt in a run of benches/wake.sp with the model
in the regulator's place, outside CI). At ff_hot the sleeping supply current is the pass device's
leakage with the whole supply across it.

Not met
-------

The following stand open in signoff/pending, each with its figure.

- Low-power load steps with 1 us edges (lp_step, the project's rows): the output falls to 0.930 V and
  rises to 1.436 V at ff_hot (0.942 and 1.412 V at tt, 0.989 and 1.372 V at ss_cold), because the
  0.13 uA tail slews the gate at about 0.005 V/us.
- Shutdown leakage at 85 C, a stretch row: 8.03 uA at ff_hot and 2.93 uA at tt, against 2 uA. It is
  the pass device's own leakage with its gate at vin. With a load that pulls the sleeping output to
  ground it reaches 92 uA at ff_hot in the duty record.
- At the crossing of ff, 85 C, 1.95 V with res and cap high, run outside CI by ``make crossings``, the
  settled output in low power at no load is 1.258 V, because the pass device leaks more than the
  6.3 uA that the divider draws there.
- The regulation bench reads its low-power windows while the output still moves. At ss_cold and
  1.6 V its 0.5 mA window spans 1.1980 to 1.1987 V where the output settles at 1.1997 V, so the
  settled-output minimum above errs low by up to 2 mV.
