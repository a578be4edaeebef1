Design notes
============

Each failure met while designing the regulator, with its cause and its fix.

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
