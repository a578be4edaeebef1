Design review
=============

The plan was reviewed before design work by working concrete cases through it at the worst corner.
Each finding below gives its failing case, its severity, the fix or the reason for none, and the
bench, row or run that covers it with the result that run gave. DR-1 to DR-10 are the findings of
the first review of the plan, R2-1 to R2-3 those of a second, and R3-1 to R3-7 those of a review of
the layout, model and fault plan against the first circuit. Results of DR-1 to R2-3 come from the
schematic in ``signoff sim signoff/ldo.toml BENCH --corner CORNER`` unless another run is named.
Results of R3-1 to R3-7 come from ``signoff run signoff/ldo.toml`` with the amplifier and the mode
mirror extracted (capacitance only) and the other cells schematic, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 14 16

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Result
   * - DR-1
     - ss_cold, high speed, 2 mA, 10 kHz: PSRR is about the loop gain there, and an fu of 0.34 to
       0.51 MHz gives 29 to 33 dB, while raising fu costs phase margin at ff_hot and 0.5 mA.
     - critical
     - Flat 1/R tail current, pass device of 2200 um, Cout as cap_mim_m3_1, long M2 and M4. The
       sizing run scores PSRR at every corner and phase margin at 0.5 mA at every corner.
     - rows psrr and pm_high_speed; runs/sizing
     - PSRR 39.2 dB at ss_cold, phase margin 47.4 degrees at ff_hot. The sizing record gives
       38.0 to 42.4 dB and 46.8 to 54.4 degrees over its six corners.
   * - DR-2
     - ss_cold, en rising into 600 ohm: the pass device's threshold of about 0.85 V makes the
       gate slew long and the wake-up 5.1 to 5.2 us.
     - critical
     - Budget rebuilt with 0.85 V, flat tail, bias start-up within 0.7 us.
     - row wake_time
     - 3.25 us at ss_cold, 2.34 us at tt, 1.53 us at ff_hot.
   * - DR-3
     - ss_cold, 1.6 V, 2 mA: a limiter threshold from a Ut/R current and a sense drain at the
       comparison node trip at 1.4 to 2.2 mA, so the output sags at full load.
     - major
     - Sense drain held at vout by a common-gate PMOS, threshold from the flat 1/R current.
     - current_limit prints trip_ma at every corner
     - Trip 3.71 mA at ss_cold, 3.80 mA at tt, 3.92 mA at ff_hot. Pull-up current at 2 mA under
       1 nA at every corner.
   * - DR-4
     - Any corner, ac benches: an operating point solved from zero can land in the beta
       multiplier's zero-current state, and the loop is then measured unbiased.
     - major
     - Level-sensing start-up branch. bias_start solves an operating point from zero. Each ac
       bench prints figures only when its operating point's tail current is within 10 % of a
       settled transient's.
     - row bias_startup; stability and psrr
     - The operating point from zero gave 99.99 % of the settled bias current or more at every
       corner. Tail current of the ac operating points within 0.6 % of the transient's.
   * - DR-5
     - tt, high speed, no external load: the pass device carries only the divider current, so
       the second pole is low and the margin about 8 degrees.
     - major
     - High speed is specified from 0.5 mA and its ground current is read there. The no-load
       margin is printed and not relied on.
     - row iq_high_speed; pm_hs_noload_deg of stability
     - 44.2 uA at tt. No-load margin 4.5 degrees at tt and 5.2 at ss_cold.
   * - DR-6
     - en low, ff, 85 C, 1.95 V: a start-up branch that injects while the core is off draws about
       7 uA through shutdown.
     - major
     - Both start-up legs cut by en and enb.
     - stretch row shutdown_leakage at 85 C at every corner
     - The bias draws 3.6 nA at ff_hot with en low (a scratch run of the bias cell alone). The row
       reads 8.03 uA at ff_hot and 2.93 uA at tt, nearly all of it the pass device's own leakage,
       so it is unmet and listed.
   * - DR-7
     - The sizing run: every individual pays the model set-up once per corner, and low power
       started from en needs 0.7 ms of transient.
     - major
     - One deck a corner runs every analysis of both modes after one set-up. Low power is
       analysed in ac from its operating point. One evaluation was timed before the counts were
       fixed.
     - runs/sizing
     - One evaluation of six corners took 4.7 s. The run took 746 s for 1005 evaluations, with
       4 failed simulations.
   * - DR-8
     - ss_cold, low power started from en: the output needs about 0.6 ms to settle, and a bench
       sized for the wake-up reads a ramping output as an error.
     - minor
     - Low power is entered from settled high speed, and a settled reading takes the extremes
       of its window, so a drifting output reads as an error.
     - benches regulation and duty_cycle
     - Duty-cycle error 7.2 to 7.9 mV over the three corners.
   * - DR-9
     - Offset budget in low power: the mirror load in weak inversion adds as much offset as the
       pair.
     - minor
     - Mirror load of 40 um2 or more, divider units 1.41 um wide.
     - rows vout_low_mismatch and vout_high_mismatch
     - Load of 184 um2 and pair of 114 um2 from the sizing run. Mismatch samples from 1.1966 to
       1.2198 V.
   * - DR-10
     - en tied to vin, supply rising in 1 us, ff, 85 C: nothing drives the gate until the bias
       runs, so the pass device acts as a diode and the output creeps to about 1.5 V.
     - minor
     - A second clamp holds the gate at vin until the bias runs.
     - bias_start prints vout_peak_v
     - 1.293 V at ff_hot, 1.284 V at tt.
   * - R2-1
     - High speed at 2 mA, the load drops to nothing, and mode falls 3 us later: the tail is cut
       while the gate is still far from its new level, and the output sags.
     - major
     - The pins now state that mode falls while 0.5 mA or more is drawn and rises before the load
       exceeds 0.5 mA. The row handover holds the lowest and highest output through both
       handovers in that order, with 1 us load edges.
     - rows handover_low and handover_high; a scratch run of the failing case, outside CI
     - The case held: with mode 3 us late the output fell to 1.030 V at tt and 0.720 V at
       ss_cold. In the stated order the handovers pass, but the 0.5 mA load steps that follow
       inside low power move the output to 0.930 V and 1.434 V at ff_hot, so both rows are open
       and listed.
   * - R2-2
     - The drawn amplifier and mode mirror: a configuration of kind models never checks a layout,
       so an open finger or extra capacitance on the gate or mirror node would pass.
     - major
     - A configuration of kind analog for the two drawn cells, with the whole-loop rows run on
       their extracted netlists, comes with the layout.
     - signoff/pending
     - Not built yet.
   * - R2-3
     - ss, 85 C, 1.6 V, res and cap high, 2 mA: the flat tail leaves gm1 lowest when hot, and no
       row or sizing corner covered that case.
     - major
     - Sizing corner ss_hot with PSRR and an fu of at least 0.6 MHz scored there; row psrr_hot.
     - row psrr_hot; runs/sizing
     - 39.65 dB in the row. The sizing record gives fu of 0.93 MHz and 39.6 dB at ss_hot. Phase
       margin at ff_hot 47.4 degrees.
   * - R3-1
     - Any corner, the loop with the mirror extracted: stability, psrr and bias_start read the mode
       mirror's devices, which extraction renumbers, so their measures fail and pm_high_speed,
       pm_low_power, psrr, psrr_hot and bias_startup fail at every corner.
     - critical
     - The benches read the bias cell's output device into iamp (M14), which stays schematic, and
       node voltages. The operating-point check compares that bias current.
     - rows pm_high_speed, pm_low_power, psrr, psrr_hot, bias_startup
     - Every row measured at every corner on the extracted loop. Bias current of the ac operating
       points within 0.01 % of the settled transient's.
   * - R3-2
     - bias_start simulates three regulators for 10 ms at a 10 ns maximum step, 660 s a corner on
       the schematic, and extraction multiplies the device count.
     - major
     - The 10 ms ramp in a deck of its own (bias_ramp) with one regulator and a 100 ns step, held to
       2 us by row bias_ramp_startup. The mode mirror redrawn in units of one 8 um finger (46
       extracted devices instead of 242), and the limiter's gate step moved from 200 us to 40 us.
     - row bias_ramp_startup; the run's wall time
     - The bias runs 1.9 to 3.3 ms before the ramp reaches 98 % of the supply, so the row reads 0 us
       at every corner. The whole run took 7 min 19 s on eight cores (54 CPU minutes).
   * - R3-3
     - A fault patched into a drawn cell's schematic changes only LVS, since the loop simulates the
       extraction.
     - major
     - The circuit fault goes into ldo_bias, which stays schematic. The layout fault goes into the
       amplifier's layout script and is aimed at LVS.
     - faults of signoff/ldo.toml and signoff/ldo_error_amp.toml
     - Both faults caught (R3-7 below; LVS of ldo_error_amp fails on the open mirror diode).
   * - R3-4
     - No row bounds the output's peak on a 1 us supply ramp with en tied high, so the behaviour of
       DR-10 can regress unseen.
     - minor
     - Row vout_peak holds it to 1.35 V at every corner.
     - row vout_peak
     - 1.277 to 1.294 V, highest at ff_hot.
   * - R3-5
     - duty_cycle's 0.1 mA ideal sink keeps pulling while the regulator sleeps and drives the output
       to -1.95 V, a state that no load can make.
     - major
     - The sleep load fades out below 50 mV, and the bench prints the lowest output while asleep.
     - rows function and function_typical
     - 7.24 to 7.89 mV. Lowest output asleep 0.0 V at ss_cold, 16 mV at ff_hot.
   * - R3-6
     - handover_low and handover_high fail on the low-power load steps that the bench adds after the
       handovers (0.93 V and 1.43 V at ff_hot), not on the handovers.
     - major
     - handover holds only the two mode changes with 0.5 mA drawn. The bench lp_step holds the
       low-power steps in rows lp_step_low and lp_step_high, listed in signoff/pending.
     - rows handover_low, handover_high, lp_step_low, lp_step_high
     - Handovers 1.186 to 1.227 V, met. Low-power steps 0.930 V and 1.436 V at ff_hot, unmet and
       listed.
   * - R3-7
     - With the bias's start-up injector (M23) gated from gnd, the output stays near 0 V, yet wake
       printed 2.72 us at tt, because its band was taken around whatever the output settled at.
     - major
     - No wake time is printed unless the settled output lies within 1.15 to 1.25 V and is reached
       after en. The slip is the planted circuit fault (tests/faults/bias_injector_grounded.patch).
     - row wake_time; faults of signoff/ldo.toml
     - The fault fails wake_time at every corner (settled output 0.14 mV at tt, 48 mV at ff_hot).
       Without it, 1.71 to 3.51 us.

Review of the drawn and modelled regulator, and of the load-tracking tail
--------------------------------------------------------------------------

R4-1 to R4-10 come from a review of the drawn, extracted and modelled regulator, R5-1 to R5-5 from a
review of the revision that replaced the fixed tail per mode by a floor and a copy of the pass
current. Results come from ``signoff run signoff/ldo.toml`` (amplifier and mode mirror extracted,
capacitance only, the other cells schematic) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 14 16

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Result
   * - R4-1
     - ff_hot, high speed, 0.5 mA: the L-C break at fb took the pair's gate capacitance off the
       divider and read 47.9 degrees where the loop has 44.3; the sizing deck broke the loop the
       same way.
     - critical
     - stability and the sizing deck read the loop gain by Tian's double injection at fb, checked
       against a two-pole loop of known gain (tests/test_loop_gain.py). The tail is a floor plus a
       copy of the pass current, sized jointly with the pass device and Cc.
     - rows pm_high_speed, pm_low_power, pm_hs_light; runs/sizing; runs/crossings
     - High speed 68.3 to 69.4 degrees, low power 56.2 to 60.5. At the crossing ss, -40 C, 1.6 V,
       res low: 68.0 and 55.7 degrees.
   * - R4-2
     - The mode mirror's diode, alone on its diffusion, has another threshold through the kit's
       stress parameters, which neither the schematic nor the extraction sees.
     - major
     - Every unit, the diode's included, is the middle finger of three with dummies.
     - runs/mode_mirror_stress
     - Tails move by under 0.1 % with the drawn sa and sb; the old drawing's by 35 to 54 %.
   * - R4-3
     - Magic counts metal4 over metal3 inside the MIM array, about 1 pF from gate to vout that
       silicon lacks, and the note said this made the loop read conservatively.
     - minor
     - Design note corrected: it lowers fu but raises the margin. Run recorded without it.
     - runs/mim_coupling
     - Margins 0.7 to 1.1 degrees lower without the coupling (0.76 pF of 0.82 pF removed).
   * - R4-4, R5-3
     - The limiter's trip left 3.0 to 5.0 mA at the crossings (2.83 and 5.01 mA) and its
       mismatch sigma of 6.5 to 8 % filled the window.
     - major
     - Sense device at 1/29.5 of the pass device, a trip sink on resistors, and the limiter's own
       reference as a sum of a CTAT and a PTAT part. The crossings record lists rows held over
       samples whose nominal figure leaves their limits.
     - row trip_window_mismatch; runs/crossings
     - Trip 3.30 to 4.87 mA over 20 samples at each corner, sigma 2.7 to 3.3 %. Nominal at the
       crossings 3.23 to 4.84 mA. The wake-up grew by up to 1.3 us, since the new reference
       starts late (design notes); 4.44 us at tt.
   * - R4-5, R5-5
     - ff, 85 C, 1.95 V: the 0.15 um pass device leaks more than the divider sinks, lifting low
       power at no load to 1.258 V, and shutdown read 8 uA floating and 90 uA held at 0 V.
     - major
     - Pass device at 0.25 um (sizing run, length free from 0.18 um), its leakage at ff, 85 C,
       1.95 V a constraint of the cost. shutdown reads the output floating and held at 0 V.
     - stretch row shutdown_leakage; runs/crossings; runs/sizing
     - Shutdown 0.005 to 0.010 uA. At ff, 85 C, 1.95 V, res high the settled output is 1.203 V.
   * - R4-6
     - High speed below 0.5 mA, which the mode rule allows: 21 degrees at 0.1 mA.
     - major
     - Copy of the pass current in the tail; row pm_hs_light; README and datasheet state each
       mode's range and the mode rule.
     - row pm_hs_light
     - 58.5 to 61.8 degrees.
   * - R4-7, R5-2
     - Low power, 0 to 0.5 mA in 1 us: neither the copy nor a tail boost moves the gate in time.
     - major
     - The gate boost acts on the gate, not the tail; the slope path is the next step.
     - rows lp_step_low, lp_step_high
     - 1.008 V and 1.356 V at ff_hot, unmet and listed in signoff/pending.
   * - R4-8
     - The duty record looked only in windows and missed an output at 1.295 to 1.310 V on every
       low-power cycle.
     - major
     - A cycle fails when the output leaves 1.15 to 1.25 V at any time between its wake and en
       falling; failures stay in the record.
     - tests/test_duty_record.py; runs/duty_record
     - The low-power set fails its cycles on its 0.5 to 0.1 mA step (datasheet, Long duty
       cycles).
   * - R4-9
     - The code that turns block runs into model parameters had no test.
     - major
     - Tests with canned block runs and known answers for every fitting step.
     - tests/test_model_fit.py
     - A doubled divider resistance, a doubled limit or a swapped offset sign each fails a test.
   * - R4-10
     - stability dropped a case without a 0 dB crossing silently, and its operating-point check
       compared the bias current, which does not depend on mode.
     - minor
     - A case without a crossing voids its figure. The check compares each case's tail current,
       read through the split tail port, with a settled staircase transient.
     - stability
     - Tail current of the ac operating points within 2.3 % of the transient's.
   * - R5-1
     - A boost that senses copies of the load mirror's currents never acts, since the copies are
       equal in and out of regulation.
     - critical
     - ldo_gate_boost: its own bias, a pair with a built-in offset of about 90 mV at fb, and a
       release on the copy's level; it sinks 22 uA from the gate. Its sink's gate on gnd is the
       planted fault.
     - rows wake_time and gate_boost_idle; fault gate_boost_sink_grounded
     - Wake-up 3.15 to 4.44 us. In regulation the boost carries at most 0.31 nA. With the fault
       the wake-up read 8.5, 13.1 and 5.4 us at tt, ss_cold and ff_hot in a scratch run, and the
       faults check catches it.
   * - R5-4
     - High speed at 0.1 mA with a 6 uA floor: 38 to 39 degrees.
     - major
     - The sizing run chose a floor of one unit, 1.1 uA.
     - row pm_hs_light
     - 58.5 to 61.8 degrees.


The same reading found smaller faults, each mended. The regulation bench read low power while the
output still moved; it now reads a window only when its two halves agree within 0.2 mV, and its
no-load window sits at 300 to 350 us. The model's mirror lag ran from t = 0 while its fit assumed a
started bias; it now starts from the bias's 90 % point. The datasheet called the current held into
150 ohm the current limit and gave the lowest tt reading as the typical output; it now names that
current as the model's clamp and gives tt's own readings. The wake curve shows the three corners, and
a curve lays the model over the transistors. The optimizer runs the five corners that bind, each with
its reason in runs/sizing, and the corner it left out was rerun with the best individual.

Review of the load-tracking regulator
-------------------------------------

R6-1 to R6-10 come from a review of the regulator with the load-tracking tail, the gate boost and the
limiter on its own reference, which also ran every sign-off deck at 90 pairings of process,
temperature, supply and res and cap. Results come from ``signoff run signoff/ldo.toml`` (amplifier
and mode mirror extracted, capacitance only, the other cells schematic) unless another run is named.
R6-8, the supply step at light load, belongs to the slope boost and is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 14 16

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Result
   * - R6-1
     - Wake-up into 600 ohm at -40 C with a high supply: 6.26 us at ss, -40 C, 1.95 V. The
       limiter's reference came up 4.3 us after en, and until then the limiter's pull-up held the
       gate against the gate boost.
     - critical
     - A level-sensed kick pulls the reference's gate line down while its sum node is low; the
       limiter's pull-up is bounded by a device at the reference's gate. The gate boost sinks
       33 uA, so the gate reaches the pass threshold sooner (goal of 3.75 us).
     - rows wake_time and inrush at 1.6, 1.8 and 1.95 V, row ilim_startup; runs/crossings
     - ilim up within 0.04 to 0.46 us of en. Wake-up 2.23 to 3.55 us, inrush 2.90 to 2.97 mA over
       the corners and supplies.
   * - R6-2
     - 1 ohm from vout to ground: 5.16 to 6.18 mA settled, since the limiter's cascode holds the
       sense drain near 1 V once vout is at 0 V.
     - major
     - The sense drain cannot follow vout below the cascode's Vsg without a node under gnd, and a
       sense resistor into vout loses the limiter's gain (design notes). The trip folds to 72/128
       below about 0.6 V at vout instead. The trip sink has 128 units, lowering the trip's top.
     - new bench short_circuit, row short_circuit; row trip_window_mismatch
     - Short 3.12 to 3.75 mA, and 4.32 mA at the crossing of ss, -40 C, 1.6 V, res and cap low. Trip
       3.19 to 4.63 mA over 20 samples at each corner (4.87 mA before).
   * - R6-3
     - The sizing scored the wake-up at ss_cold alone, with a measure that took the last rise into
       the band and any settled value.
     - major
     - The sizing deck measures as the wake bench does, at tt, ss_cold, ff_hot and ss, -40 C,
       1.95 V, scores the worst, and gives no fitness without a regulated output; the inrush takes
       the same worst. The sizing itself is rerun with the slope boost.
     - tests/test_sizing_deck.py (the deck's own lines on a loop of known answers)
     - Wake times within 0.06 % of the loop's, PSRR exact; a dropped sign, a doubled wake time or a
       score at ss_cold alone fails the tests. One evaluation now costs about 24 s, so 40 x 20.
   * - R6-4
     - The model had no start-up of the limiter's reference and woke 24 % early at tt; the
       low-power duty record hid wake-ups of 5.6 us.
     - major
     - The reference's delay and lag fitted from a block run gate the model's limit. The model's
       boost carries its level node's loads, switch lag and kick, and the pass device's gate
       capacitance follows its drive. The model bench prints wake_error_pct; the duty record runs
       two cycles of each set on the transistors beside the model's.
     - row model_wake_error; runs/duty_record
     - Wake error 0.9 to 3.3 %. The transistors' first cycles wake in 2.1 to 3.8 us in the
       high-speed set and 2.9 to 5.1 us in the low-power set, whose wake into 0.5 mA at ss_cold
       takes 5.05 and 5.10 us on the transistors and 5.12 to 5.18 us in the model; no row holds
       that case.
   * - R6-5
     - Tests that could not fail: capacitances compared with rel only, and no test of the sizing
       deck's measures, the inrush constraint's sense, the model bench's comparison or
       step_margin's overdamped branch.
     - major
     - abs=0 on small quantities; tests with known answers for each; the parametrised constant
       replaced by a computed answer.
     - tests/
     - Tried on a copy, each slip fails the tests: Cff, level_cap and three device capacitances
       doubled, miller_cap from the low-power run, PSRR's sign dropped, the wake time doubled, the
       inrush constraint's sense swapped, step_margin's slow pole halved, the model bench's error
       halved and its arguments swapped. Before, only one of them failed.
   * - R6-6
     - CI on a fresh Debian machine stopped at pip, had no patch, and failed with an empty HOME for
       a user other than root.
     - major
     - A virtual environment in build/venv first on the path of everything the Makefile runs;
       .ci/run installs make, patch and python3-venv; HOME defaults to build/home.
     - .ci/run in a fresh clone with an empty HOME
     - make test passed in a clean clone as root and as another user with an empty HOME. .ci/run
       in a fresh clone as root with an empty HOME: exit 0 in 14 min 32 s.
   * - R6-7
     - Layout pictures, runs/mim_coupling and several datasheet figures came from earlier designs.
     - minor
     - Pictures remade by make pictures; mim_coupling rerun; the datasheet and README taken from
       the run.
     - make pictures; runs/mim_coupling
     - Pictures show ten MIM units and one high-speed unit.
   * - R6-9
     - Ground current in high speed at 2 mA: 123 uA at tt, 68 uA of it the limiter's sense.
     - minor
     - A smaller ratio or the tail copy's sense puts the trip's sigma over 4 % (runs/sense_ratio).
       The sense is switched off below about 2.45 mA by a one-finger probe with hysteresis.
     - quiescent prints ground_full_ua; curve of ground current against load
     - 60.6 uA at tt (goal 80 uA); 33.3 uA at 0.5 mA.
   * - R6-10
     - At sf, -40 C, 1.6 V the ac benches' operating point at 2 mA did not converge, so stability
       and psrr printed no figure.
     - minor
     - Each ac case starts from its transient's settled nets as nodesets, with the sources held at
       their case's values for ngspice's fallback; the voiding stays.
     - stability and psrr over 90 pairings; the same at sf, -40 C, 1.6 V on the final circuit
     - On the circuit before this revision's limiter, a figure at all 90 pairings, lowest high-speed
       margin 66.6 degrees. On the final circuit at sf, -40 C, 1.6 V, res and cap low, typical and
       high (signoff sim of a configuration that includes signoff/ldo.toml and adds those corners):
       high-speed margin 66.6 to 67.6 degrees, PSRR 40.1 to 41.2 dB.

A run of .ci/run in a fresh clone then failed on trip_window_mismatch: at ff_hot, mismatch sample
16, the limiter held by 150 ohm sat on the knee of its new foldback, the fast part of its step
response fell to 0.47, and step_margin.py, which read the margin from the fast part alone, found no
crossover and voided the run. It now reads the least margin of the whole fitted loop; the sample
reads 140 degrees, the nominal margins 3 to 7 degrees less than before (design notes), and a test
holds a response of that shape to a closed form.
