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

