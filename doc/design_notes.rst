Design notes
============

Each failure met while designing the regulator, with its cause and its fix. The figures come from
ngspice on the schematic netlists of the revision in which the failure was met, run outside CI in
the bench that a note names, or else in a bench or scratch deck of that revision that is not kept.

Mode mirror ratios
------------------

The first mode mirror took its reference diode as eight fingers of 0.5 um and the high-speed leg as
twenty fingers of 5 um. Narrow-width effects moved the diode's threshold away from the leg's, so the
tail current was several times too large, the pair's mirror node fell to the tail, and the output sat
at the supply. Every device of the mirror now has 1 um fingers, and the ratios are finger counts.

Mirror load headroom
--------------------

A mirror load of W 8 um and L 5 um needed a source-gate voltage of 1.42 V for 12.5 uA at tt, because
pfet_01v8 has a high threshold and low mobility. The input device M1 then had no drain-source voltage
left. The load was widened to W 40 um at L 1 um (40 um2), which needs 1.08 V at tt and 1.2 V at ss and
-40 C. Headroom of the pair at ss_cold is a constraint of the sizing run.

Output capacitor of the benches
-------------------------------

The kit's cap_mim_m3_1 multiplies by m, not by MF. A bench that gave only MF=550 simulated 1.8 pF
instead of 1 nF, and the loop read 88 degrees of phase margin at 0.5 mA. Every bench now gives
MF=550 m=550, as xschem writes it for the Miller capacitor.

Reference transient of the stability bench
-------------------------------------------

The loop is broken at fb by 1 GH and closed by 1 F at ac. In a transient those elements hold the
amplifier input at its initial value, so the output went to the supply and the reference tail
current read zero. The bench now sets them to 1 nH and 1 fF for the transient and restores them
before the ac runs.

Sources with a dc value and a transient
---------------------------------------

ngspice takes a source's dc value for a transient's operating point when both are given, so a
supply ramp that also carried dc {vdd} started the transient at the full supply. The benches give
ramps only, and set the dc values by alter after the transient.

Values across analyses in ngspice
---------------------------------

ngspice keeps vectors in the plot of the analysis that made them, so a value computed after an
operating point is gone once the next ac run starts. The benches carry such values across analyses
in control variables (set name = "$&vector").

Divider current at 85 C
-----------------------

The divider bench first read the current of the source that forces vout to 1.2 V. At ff_hot the
pass device, with its gate at vin, still leaks 5.5 uA into vout, and the bench read 2.95 uA against
a divider that draws 8.5 uA. The bench now adds the pass device's current back.

Slow supply ramp at ss_cold
---------------------------

bias_start timed the 10 ms ramp from the supply crossing 1.6 V, which the ramp reaches only at its
end when the corner's supply is 1.6 V, so the measure found nothing. The reference is now the ramp
reaching 98 % of the corner's supply.

Clamp leakage into the gate
---------------------------

Enable and hold clamps at L 0.15 um leaked 63 to 139 nA into the pass gate at ff_hot when off,
against a low-power tail of 0.12 uA. They were lengthened to 0.35 um and 0.25 um, which leak
under 0.1 nA.

Margin of the current limit from its step response
--------------------------------------------------

The limiter's sense input and pull-up output share the gate, so its loop cannot be broken at a
port. Its margin is read from the pull-up current's response to a 1 uA step into the gate while
the output is held in limit by 150 ohm. The textbook relation of overshoot to margin gave 66
degrees at tt against 87 degrees from a loop broken inside a scratch copy of the cell, because the
150 ohm and 1 nF pole adds a slow part to the response. benches/step_margin.py fits that slow part
as well, and agreed with the broken loop within 0.5 to 3.5 degrees at seven corners.

Load steps in low power
-----------------------

In low power the tail is 0.12 uA, so the gate slews at about 0.005 V/us. A 0.5 mA load step with
1 us edges is then caught only by the Miller capacitor's coupling of the gate to the output, and
the output moved to 0.93 V on the rise and 1.43 V on the fall in the handover bench at ff_hot. The
handover rows that include such steps stay open. A load-adaptive tail, the plan's fallback, is the
likely fix and needs its own review.

Bias current at ss_cold
-----------------------

The bias draws 4.5 uA at ss_cold against a budget of 5 to 7 uA, because the flat current scales as
1/R and res_high_po moves about 15 % between corners. The budget is not a row of the
specification, and the quiescent rows are met.
