gate boost: its sink on the gate against fb and against the level current, its start after en, the level's lag and the kick of each edge, and its own supply

* the bias is self-biased, so a transient that starts with the supply and en sets the reference state
vsupply vin 0 pwl(0 0 1u {vdd})
ven en 0 pwl(0 0 2u 0 2.01u {vdd})
venable_bar enb 0 pwl(0 0 1u {vdd} 2u {vdd} 2.01u 0)
vreference vref 0 0.9
vfeedback fb 0 0
vgate gate 0 {gate_volts}
vamplifier iamp 0 0.6
vlimit ilim 0 0.6
chold hold 0 10f

* The level current is a sink set in uA by level_setting that fades out below 50 mV, as the copy's
* own sink does, so the level cannot be pulled below gnd.
vlevel_setting level_setting 0 dc 0 pwl(0 0 1 0)
bsink level 0 i = 1u * v(level_setting) * tanh(v(level) / 0.05)

xbias vin 0 en enb iamp ilim iboost icopy hold ldo_bias

* The level node carries what it carries in the loop: the tail copy's level sink, off while the pass
* gate sits at vin, and the top level's estimated wire load, so that its lag is the loop's. The copy
* also loads icopy, as in the loop.
vcopy_tail copy_tail 0 0.3
xcopy vin 0 icopy vin 0 copy_tail level ldo_tail_copy
clevel_wire level 0 {level_wire_cap}
vboost_supply vin boost_supply 0
xboost boost_supply 0 enb iboost fb vref gate level ldo_gate_boost
.csparam supply_volts = {vdd}

.control
save i(vgate) i(vboost_supply) v(fb) v(en) v(level_setting) v(level)

* Boost start-up from en, with fb at gnd. The boost switches on within some 50 ns once the bias runs
* and then creeps over its last few per cent, so it is timed at half its settled current.
tran 5n 20u
meas tran en_rise when v(en)=0.9 rise=1
let sink = -i(vgate)
meas tran sink_settled find sink at=19u
let sink_level = 0.5 * sink_settled
meas tran sink_up when sink=sink_level rise=1
let boost_start = sink_up - en_rise
print boost_start

alter vsupply dc = $&supply_volts
alter ven dc = $&supply_volts
alter venable_bar dc = 0

* Sink against fb with no level current, then against the level current with fb well below the
* threshold. Both switch within a millivolt and a few nA, so a coarse sweep finds each edge and a
* fine one resolves it. The pair converges slowly with fb near gnd, so the sweeps start at 0.5 V.
op
dc vfeedback 0.5 1 0.002
let sink = -i(vgate)
wrdata boost_feedback sink
let half_sink = 0.5 * sink[0]
meas dc feedback_edge when sink=half_sink fall=1
let fine_from = feedback_edge - 0.004
let fine_to = feedback_edge + 0.004
dc vfeedback $&fine_from $&fine_to 0.00004
let sink = -i(vgate)
wrdata boost_feedback_fine sink

alter vfeedback dc = 0.5
dc vlevel_setting 0 8 0.02
let sink = -i(vgate)
wrdata boost_level sink
let half_sink = 0.5 * sink[0]
meas dc level_edge when sink=half_sink fall=1
set level_edge = "$&level_edge"
let fine_from = level_edge - 0.05
let fine_to = level_edge + 0.05
dc vlevel_setting $&fine_from $&fine_to 0.0005
let sink = -i(vgate)
wrdata boost_level_fine sink
wrdata boost_level_node v(level)

* The level node slews on the small excess of the copy's sink over its 1 uA source, so the release
* lags. A step of the level current from none to twice the release times that lag, with the supply
* and en held, so that the transient starts from the operating point. A step back to half the release
* then lets the node rise and the boost turn on again, with the bump that its sink's edge couples
* into iboost.
alter @vsupply[pwl] = [ 0 $&supply_volts 1 $&supply_volts ]
alter @ven[pwl] = [ 0 $&supply_volts 1 $&supply_volts ]
alter @venable_bar[pwl] = [ 0 0 1 0 ]
let level_step = 2 * $level_edge
alter vlevel_setting dc = 0
let level_back = 0.5 * $level_edge
alter @vlevel_setting[pwl] = [ 0 0 1u 0 1.001u $&level_step 2u $&level_step 2.001u $&level_back ]
tran 0.2n 3u
let sink = -i(vgate)
meas tran sink_before find sink at=0.9u
let half_sink = 0.5 * sink_before
meas tran released when sink=half_sink fall=1
let release_time = released - 1.001u
print release_time
wrdata boost_level_steps sink v(level) v(level_setting)

* the boost's own supply current at rest, fb at vref
alter vfeedback dc = 0.9
op
let boost_supply_current = i(vboost_supply)
print boost_supply_current
echo end_of_figures = 1
.endc
.end
