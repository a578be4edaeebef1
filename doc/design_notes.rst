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
as well. Reading the margin from the fit's fast part alone agreed with the broken loop within 0.5
to 3.5 degrees at seven corners; the broken loop has not been rerun against the whole-loop reading
below.

Margin of the current limit at the knee of its foldback
-------------------------------------------------------

With the trip folded to 72/128 below about 0.6 V, the 150 ohm hold sets vout at 0.38 to 0.63 V, on
the knee of the fold. At ff_hot, mismatch sample 16, the fast part of the response fell to 0.47 of
the step, the fast band's loop gain then stays under 1, and step_margin.py refused the run, which
voided that sample's trip as well. The margin is now read from the whole fitted closed loop T, as
the least margin of T / (1 - T) over its crossovers. That sample reads 140 degrees, with its
crossover among the doublet's frequencies, and the nominal margins read 3 to 7 degrees lower than
the fast part's: 104.5, 96.3 and 124.1 degrees at tt, ss_cold and ff_hot (signoff sim of
current_limit at each corner with 20 samples, schematic with the two drawn cells extracted).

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

Bias start-up without the mirror's devices
------------------------------------------

bias_start read the start-up from the mode mirror's diode current, which the drawn mirror no longer
names once it is extracted. It now reads the bias cell's output device into iamp (M14), which stays
schematic. That current reaches 90 % within 0.05 to 0.25 us, where the diode's current took 0.49 to
0.66 us, because the diode's gate node then still charges from the 1 uA. That charging is part of
the wake-up and stays inside wake_time.

Negative values in compose
--------------------------

bias_start took the later of its start times by `compose starts values $&a $&b` and a maximum. When
the second value was negative (the fast ramp's bias runs before the ramp ends, -0.08 us at ff, 85 C,
1.95 V with res high) ngspice read the pair as a subtraction and printed -0.045 us. The bench now takes
the maximum as (a + b + abs(a - b)) / 2.

Slow supply ramp
----------------

The 10 ms ramp in the same deck as the fast cases forced a 10 ns step over 10 ms on three regulators,
660 s a corner on the schematic (review finding R3-2). It now has a deck of its own (bias_ramp) with
one regulator and a 100 ns step, which took 22 s at tt on the schematic. At every corner the bias reaches 90 % of its current milliseconds before the ramp reaches
98 % of the supply, so the delay left after the supply is up reads zero; the lead itself is printed as
lag_us.

Sleeping output in the duty cycle
---------------------------------

The duty cycle's 0.1 mA sink was an ideal current, which kept pulling while the regulator slept and
drove the output to -1.95 V, a state that no load can make. It now fades out below 50 mV as the other
benches' loads do, and the bench prints the lowest output while asleep.

Wake time of a regulator that never starts
------------------------------------------

wake took its 2 % band around whatever the output settled at, so with the start-up injector grounded
it read 2.72 us at tt from an output that stayed near 0 V. The band is still taken around the settled
output, but a wake time is printed only when that output regulates within 1.15 to 1.25 V and was
reached after en, so such a run gives no figure and the row fails.

Via enclosure on the generated devices
--------------------------------------

The device generator's source and drain strips of metal1 are 0.23 um wide, and a via1 dropped on
them left less metal round the cut than via.5a asks (424 errors in Magic's rules for the amplifier,
272 in KLayout's deck for the first mirror). Every via1 now sits on its own pad of metal1 and metal2,
0.26 um wide along a strip in the amplifier and 0.32 um square in the mirror.

Device centres in the amplifier
-------------------------------

With gate contacts on one side only, the generator centres a device's bounding box, not its
diffusion, which put the nfet 0.155 um and the pfet 0.18 um off the common centroid. Every device of
the amplifier keeps gate contacts at both ends, so each cell's centre is its device's centre.

Miller capacitor array
----------------------

With the generator's bottom-plate connection on, the bottom plates' metal4 strips reach the same
edges as the top plates' stubs, so the columns could not be joined on metal4 without a short. The
twelve units are drawn without it, with the bottom plates joined on metal3 across the gaps and the top
plates on a metal4 strap.

Extracted capacitance under the Miller capacitor
------------------------------------------------

Magic's extraction counts the overlap of metal4 over metal3 under the MIM top plates as wiring
between gate and vout, although the top plate lies between them: 0.76 pF of the 0.82 pF that the
extraction puts there with Cc of ten units (18.6 pF). With twelve units that error made the block's
unity-gain frequency read 4 % below the schematic's, which errs on the safe side for PSRR. For phase
margin it errs the other way, because the extra capacitance lowers fu against the output pole: with
it removed from the extraction the margins fall by 0.7 to 1.1 degrees at tt, ss_cold and ff_hot
(runs/mim_coupling, the stability bench on the extracted loop). The extraction is signed off as it
is, and the rows' margins are well above the run's difference.

Generated subcells and saved views
----------------------------------

A first mirror script saved its cell, so the next run loaded the saved .mag, whose generated
subcells had not been saved, and `gds write` failed with "Failure to read entire subtree". The
scripts now write only the GDS, which holds the generated devices whole.

Width of a multi-finger switch
------------------------------

LVS read the mode switch as W 20 against the schematic's 10, because the generator's w is the width
of one finger. The switch is drawn as w 5 with nf 2.

Substrate taps inside the mirror array
--------------------------------------

With taps only in a ring round the eight rows of the first mirror, Magic's LU.2 rule found 23
places more than 15 um from a p-tap, and a tap bar across the array cleared them. The redrawn mirror
is narrower, but the ring's right side lies beyond the metal3 spines and the switch, and 3 places of
the array's right half were still too far from a tap. A p-tap column now runs between the array and
the spines.

Finger plan of the mode mirror
------------------------------

The first drawn mirror had 224 unit fingers of 1 um by 1 um (diode 8, low-power leg 1, high-speed
leg 215). Magic extracts one device a finger, so with its dummies the mirror became 242 devices, and
every whole-loop bench ran five times slower than on the schematic (wake at tt 1.9 s against
10.4 s, duty_cycle 4.7 s against 22.9 s). The lone 1 um2 low-power device also had about 11 % sigma
of mismatch, so 3 of 20 samples at tt read above the 0.15 uA budget (0.109 to 0.154 uA). The
schematic's multi-finger devices (W 8 nf 8) also took a threshold 4 to 5 mV below that of the
extracted single fingers at ss_cold, so the schematic read the low-power tail 10 % low there. The
mirror now counts units of one 8 um by 1 um finger: the diode is one unit, the high-speed leg 27
units (216 um against the sizing run's 215 um), and the low-power leg eight units in series. Every
finger of the schematic and the layout then has the same width. The redrawn mirror extracts to 46
devices, its low-power tail spreads 0.121 to 0.139 uA over 20 samples at each corner, and wake at
tt took 9.4 s in `signoff sim` with both drawn cells extracted (extraction included), against 2.5 s
on the schematic.

Run time of the limiter bench
-----------------------------

current_limit injected its gate step at 200 us and recorded from there with a 1 ns maximum step, but
ngspice holds the maximum step from the start of a run, so the held case took 210,000 time points:
129 s of the bench's 135 s at tt on the extracted loop. The held output settles within a few
microseconds, so the step now comes at 40 us, and a B source gates it off in the trip run. The bench
took 33 s at tt and read the same margin (89.72 degrees) and trip current (3.80 mA).

Leakage at the hot crossing with res high
-----------------------------------------

At ff, 85 C and 1.95 V with res and cap high, one of the crossings run outside CI, the output in
low power at no load settled at 1.258 V, above the 1.25 V limit. The pass device's leakage with its
gate near vin is then larger than the 6.3 uA that the divider draws with res high, and the divider
is all that the output can sink. The short pass device is the cause, as for the stretch row's
shutdown leakage. Lengthening it or a load-adaptive bleed changes the loop and needs its own
review, so the case is listed in signoff/pending with its figure.

Drain voltage of the pass device in the model
---------------------------------------------

The first model scaled the pass current by (1 + lambda Vsd). At tt the pass device carries 47 %
more current at 0.7 V of drain voltage than at 0.5 V for the same gate voltage in the load range,
and the lambda that fits it came out negative through the formula's pole. At 0.15 um the drain
lowers the threshold, so the model now takes the threshold as pass_threshold - pass_dibl Vsd, and the
bench reads pass_dibl from the shift in gate drive between the curves at 1.1 and 1.3 V of output
(0.13 V/V at tt).

Fit range of the pass current
-----------------------------

Fitted on log current from 1 nA to 10 mA, the exponential-to-square-law curve missed the load range
by up to 24 % and its slope by 6 %, since no single slope factor holds over seven decades of this
device. The fit now takes 50 uA to 6 mA, which leaves 2.4 to 2.7 % of current error from 0.1 to 4 mA
at the three corners, and reads 15 % low at the 7.5 uA of the divider alone, which moves only the
gate voltage at no load.

Limit read with the output held
-------------------------------

The limit deck first held the output at 1.0 V with a voltage source and read its current. The
limiter's loop, with no output pole, then cycled between 3.2 and 5.2 mA. The deck now loads the
output with 1 nF and 150 ohm, as the current limit bench does, and settles within 0.1 %.

String tests in ngspice's control language
------------------------------------------

The amplifier deck looped over the modes as `foreach mode high low` and branched on `if $mode =
high`. ngspice evaluates that as an expression of vectors named high and low, found none, and took
the else branch both times, so both files labelled high held the low-power curves. The loop now runs
over numbers and sets the name in each branch.

Start-up lag of the model
-------------------------

The model's enable lag first took the bias current's rise (0.20 us to 90 % at tt), and the model
woke in 2.21 us where the transistors take 2.57 us in the wake bench, 12 to 14 % early at every
corner. The bias current then still charges the mode mirror's gates, so the tail reaches 90 % only
0.83 us after en. Timing the one lag by the tail instead held the gate clamp on until the tail was
up, and the model woke in 3.17 us. The model now has two lags: the bias's (start_delay), which
releases the gate clamp, and the mirror's (mirror_delay, from the time between the bias's and the
tail's rise), which scales the tail. The model then woke in 2.41, 3.34 and 1.67 us against 2.57,
3.51 and 1.71 us at tt, ss_cold and ff_hot, in scratch runs of benches/wake.sp with the model in the
regulator's place, outside CI. The load step's figures did not move.

Sleeping supply current with a load
-----------------------------------

The shutdown bench has no load, so the sleeping output floats near 1.07 V at ff_hot and the pass
device leaks 8 uA. In the duty record the load pulls the sleeping output to ground, the pass device
has the whole supply across it, and the supply current asleep is 92 uA at ff_hot in the model, and
about 90 uA with the transistors in a scratch run of the shutdown bench with a 0.5 mA load that
fades below 50 mV. The stretch row's figure is therefore the lighter case. The pass device's length
sets both, so the cure is the one for the stretch row.

Model decks without the project's init file
-------------------------------------------

The first pass deck of the model bench ran in a folder with only `set num_threads=1` in its
.spiceinit, and ngspice stopped on the pass device with "could not find a valid modelname", since
the kit's binned pfet models need ngspice's HSPICE compatibility. The bench now runs every deck
through sizing/ngspice.py, whose init file also sets ngbehavior=hsa and ng_nomodcheck.

Operating points of the sizing deck with the gate boost
-------------------------------------------------------

With the gate boost's comparators in the loop, the operating point in low power at 0.5 mA failed
every gmin and source stepping at ss, -40 C, 1.6 V, res low, and ngspice fell back to a transient
operating point. That fallback takes each source's value at time zero, and the supply and en then
had pwl ramps from 0 V, so the loop was solved unpowered, its loop gain read -114 dB, and no crossing
was found. The sizing deck now gives its sources dc values only and sets the ramps with
`alter @vsupply[pwl]` just before its wake-up transient, so a fallback solves the powered circuit.

Settling of the stability bench's reference transient
------------------------------------------------------

The first staircase of the Tian bench stepped low power from 0.5 mA to no load and read the tail
current 30 us later. The 0.5 mA to no-load step lifts the output to about 1.36 V, and the 0.2 uA
tail brings it back only after 60 to 90 us, so the operating point's tail current differed from the
transient's by 31 % and no margin was printed. The staircase now lowers the load in low power in two
steps and reads no load 60 us after the last.

Plot names in ngspice expressions
---------------------------------

Tian's formula needs vectors of two ac runs. Written as `$first.current_one`, ngspice read a
variable named `first.current_one` and failed. Braces, `{$first}.current_one`, name the plot.

Copy ratio near ground
----------------------

Below about 0.9 V of output the tail copy's cascode cannot follow vout down, because its bias diode
from vout runs out of headroom, and it holds the sense drain near 0.93 V at tt. The sense device
then sees less drain voltage than the pass device, and the copy reads about 1/190 of the pass
current instead of 1/118. In a wake-up from 0 V the gate boost therefore lets go near 0.75 mA of pass
current, not at the 0.4 mA that the level comparison sets in regulation. The wake budget holds with
it (4.07 us at ss_cold on the extracted loop), and the model fits that floor from a second copy curve
at 0.1 V of output.

Release of the gate boost
-------------------------

After the boost lets go, the ramp's pass current sits near the release level, and the level node
climbs back to 0.3 to 0.6 V. At ss_cold the boost catches once more before the ramp carries the copy
past the release for good. The second catch shortens the wake-up and adds nothing to the inrush (2.92
mA at ss_cold), so it was left as it is. The model reproduces it only in part and wakes 7 to 12 %
later than the transistors.

Timing of the boost in the model's fit
--------------------------------------

The boost's sink steps on within about 50 ns once the bias runs and then creeps up with the bias.
Its turn-on timed at 90 % of its current read 0.84 us at ss_cold where the step takes 0.33 us, so the
fit times it at half its current.

Pass-device fit at -40 C
------------------------

At ss and -40 C the pass device's current with its gate near vin sits on the simulator's rounding, in
plateaus of 0.5 pA, and the drain-dependence fit diverged on them. The fit reads only currents of
5 uA and more.

Dummies of the redrawn mode mirror
----------------------------------

In the first redraw the bars that short the right-hand dummies started 0.29 um past the third
stripe, so those dummies were left floating and LVS counted 23 devices against 12. The bars now
start at the stripe. LVS drops a dummy only when its drain, gate and source share one net, so the
diode's grounded dummy beside its drain (gate on gnd, source and drain on iref) is a device of the
schematic, M12.

Miller capacitor with a partial last row
----------------------------------------

The kit's MIM generator joins the top plates only inside one array, so with Cc in rows of 5, 5 and 4
the units of the last row floated (LVS counted 5 capacitors against 1) and their metal4 failed
met4.5b. Metal4 joins down each column tie every unit. Joins across the full column width added
12.5 fF of the metal4 over metal3 coupling that Magic extracts from gate to vout, and 2 um wide
joins brought the wiring back to the earlier figure.

Limiter's reference during wake-up
----------------------------------

The limiter's threshold now comes from its own sum of a CTAT and a PTAT current in the bias, with
large devices for matching, and that sum reaches half its current 2.4 us after the amplifier's bias at
tt. During that time the limiter reads any pass current as excess and pulls the gate up with up to
31 uA against the gate boost's 22 uA, from 5.95 to 7.67 us in benches/wake.sp at tt (en at 5 us). The
wake-up grew from 3.18 to 4.44 us at tt and from 2.40 to 3.15 us at ff_hot, and ss_cold stayed at
4.07 us, so every corner still meets 5 us. At -40 C with a high supply it did not (The limiter's
reference at -40 C, below), where the start-up kick of the reference is described.

Device list of the limiter
--------------------------

The limiter's first redraw took pfet_01v8_lvt for its cascode, for headroom at ss, -40 C and 1.6 V.
The specification names pfet_01v8 and no low-threshold PMOS, so the cascode is pfet_01v8 in wells
on its sources. Its trip then read 3.90, 3.44 and 4.55 mA at tt, ss_cold and ff_hot, with a sigma of
2.8 to 3.4 % over 20 samples.

Operating points of the ac benches at sf and -40 C
--------------------------------------------------

At sf, -40 C and 1.6 V the operating point of high speed at 2 mA in the stability bench failed from
ngspice's default start at every res and cap corner, and so did the psrr bench's with res and cap
low. Newton, gmin stepping and source stepping all failed, and ngspice's transient fallback took the
sources' values at time zero, when the benches' ramps hold the supply and en at 0 V. The tail read
1.7 to 2.7 uA against about 17 uA settled, and both benches voided their figures. Each bench now
reads the regulator's pins and block nets from its transient at each case's settled time and sets
them as nodesets, through parameters and a reset, before the operating point; high speed at no load,
which has no settled time of its own, starts from low power's. Without vin among the nodesets the
psrr bench still failed with res and cap high. Should an operating point fail all the same, the
benches have made their ramps flat at the case's values and let the fallback run 100 us, so that it
settles the powered regulator; alone, that fallback read the PSRR with res and cap low within
0.001 dB of the figure from the nodesets. The figures at tt did not move, and at sf, -40 C, 1.6 V
the high-speed margin reads 66.6 to 67.6 degrees and the PSRR 40.1 to 41.2 dB over res and cap low,
typical and high.

With the limiter's switched sense and the bias's kick in the circuit, Newton fails from the nodesets
in three of the stability bench's cases and in the psrr bench at tt, and those operating points come
from the flattened fallback, which signoff notes. Each such case's tail current is still within 1 %
of the settled transient's, which the benches check before they print a figure.

The limiter's reference at -40 C
--------------------------------

The limiter's reference ilim came up 4.3 us after en at ss, -40 C and 1.95 V, and 3.6 us at tt,
-40 C and 1.95 V. Its output devices M35 and M15 share a gate line of 224 um2 that en low holds at
vin, and only the PTAT part of the sum, a quarter of the core's current, pulled it down. Until ilim
arrived the trip sink carried nothing, so the limiter read every sense current as excess, and its
pull-up sourced 22 to 25 uA into the gate against the gate boost's 22 uA and held the pass device at
0.3 mA for 3 us. The wake-up took 6.26 us. The bias now kicks the gate line down, with a peak of 10
to 34 uA, while the sum node ilim_sum is low, which it is until M35 carries more than the CTAT part,
and en low holds ilim_sum at gnd so that every wake-up starts the kick. ilim is up within 0.05 to
0.46 us of en at the three corners and supplies. The limiter's pull-up is also bounded by M18, a
device at the reference stack's gate, so that it carries nothing while ilim is not up.

The limiter in a short
----------------------

With 1 ohm from vout to ground the limiter held 5.16, 5.50 and 6.18 mA at ss_cold, tt and ff_hot.
The cascode that holds the sense drain at vout takes its gate from a diode under vout, and with vout
at 0 V that gate sits at gnd and the sense drain at the cascode's Vsg, 0.96 to 1.16 V. The sense
device then has 0.6 to 1 V less drain voltage than the pass device, and at L 0.25 um it reads 1/37
to 1/42 instead of 1/29.5. A sense drain that follows vout to 0 V needs a node below gnd for the
cascode's gate, or a sense resistor into vout, whose comparator must work from 0 to 1.35 V at a
1.6 V supply and gives a current gain of about gm R, near 0.02, against the present mirror's 4. The
trip therefore folds back instead. 56 of the 128 units of the trip sink sit behind an lvt cascode
whose gate is vout, so below about 0.6 V at vout the trip falls to 72/128 of its value, which makes
up for the sense's low reading. A first fold to 84/128 held the short at 3.6 to 4.3 mA at the three
corners but at 5.0 mA at ss, -40 C, 1.6 V with res and cap low, where the sense reads lowest. The
short now settles at 3.1 to 3.8 mA, and 4.3 mA at that crossing. The fold does not bind during the
wake-up, whose current stays near 3 mA.

Strength of the gate boost
--------------------------

With the limiter waiting for its reference, the wake-up read 4.03 us at ss_cold and 1.6 V. The gate
boost slewed the gate by about 1 V on 22 uA for 1.2 us before the pass device conducted, and let go
at about 0.4 mA, after which the ramp ran on the copy of the pass current. A release at about 1.3 mA
cut the wake-up to 3.04 us, but with no load and a 1 us supply ramp the pass current at the release
carried the output to 1.37 V, over the 1.35 V of the row vout_peak, and a release at about 0.9 mA
still reached 1.342 V at sf, 85 C, 1.95 V. The release therefore stays at about 0.4 mA and the sink
grows to 33 uA, which shortens the gate's slew instead. The wake-up reads 3.56 us at ss_cold and
1.6 V, and the output's peak on the fast ramp 1.290 to 1.317 V at tt, ff_hot and sf, 85 C, 1.95 V.

Ground current at full load
---------------------------

In high speed at 2 mA the ground current was 123.6 uA at tt, 68 uA of it the limiter's sense at
1/29.5, which carries its copy of the pass current to ground whether or not the limiter is near its
trip. A smaller ratio or the tail copy's four-finger sense would carry less, but runs/sense_ratio
shows their mismatch at 3.5 mA (3.65 % and 4.06 % at ss_cold against 2.79 % for sixteen fingers),
which with the rest of the limiter puts the trip's sigma over 4 %, and eight fingers would save only
34 uA. The sense is therefore switched off below about 2.4 mA instead. A one-finger probe (1/472) on
its own cascode is compared with five units of the trip sink, and the sense's gate follows the pass
gate through an lvt switch while the probe reads more, or while vout is under the Vt of an lvt
device, as in a short or on wake-up; otherwise it sits at vin. The probe first shared the limiter's
cascode gate, and the sense's turn-on kicked that node up by 0.8 V, which starved the probe and
switched the sense off again, so the probe has a cascode bias of its own. A complementary pair as
the switch kept the operating point from converging at ss_cold, where gmin and source stepping both
failed and bias_start's operating point from zero fell into the zero-current state; one lvt device
passes the gate, which lies 0.8 V or more under vin whenever the sense is on, and converges.

The first enable had no hysteresis and turned on at about 2.4 mA at tt and 2.1 mA at ss_cold. In 4 of
20 mismatch samples at ss_cold it sat at the 2 mA load of the regulation bench, and every turn-on
moved the gate charge of the sense onto the pass gate, dipped the pass current and turned the sense
off again: the output wobbled by 6 mV and the bench printed no settled output. The enable now turns
on at 5.5 units of the trip sink and off at 5 (about 2.8 and 2.45 mA at tt), and 1.9 pF on the
probe's node rides through the dip. At tt the ground current at 2 mA is now 60.6 uA and at 0.5 mA
33.3 uA, and the quiescent current in low power grows by 1.2 uA for the probe's bias.

The model's wake-up
-------------------

With the limiter's reference modelled, the model still woke 7.0, 16.5 and 12.4 % later than the
transistors at tt, ss_cold and ff_hot. Its gate boost let go at 1.10 to 1.18 mA of pass current
where the transistors' let go at 1.45 to 1.57 mA: the boost's block deck drove the level node without
the tail copy's sink and the wire load that the loop puts on it, and the model switched at half the
supply where the boost's inverter switches at 0.59 to 0.75 V, so the level node's capacitance came
out at about half the loop's. The sink's turn-on also kicks the boost's own bias for 10 to 20 ns,
which at ss_cold fires the boost a second time, and the pass device's gate capacitance was read at
the middle load, where the channel is formed (2.2 pF against about 1.0 pF during the gate's slew).
The boost's deck now carries the level node's loads and steps the level back after its release, the
fit reads the switch's threshold, lag and kick from it, and the pass device's gate capacitance is a
fitted function of its drive. The model's wake-up is within 0.9 to 3.3 % of the transistors'. It
still reads the inrush at 2.72 mA against 2.90 to 2.95 mA, because the tail copy's clamp lets the
copy reach 23 to 24 uA during the ramp, which the model does not follow.
