error amplifier with its mode mirror and the bias: start-up, floor, transconductance, output resistance and mirror pole at three tails in each mode

* the bias is self-biased, so a transient that starts with the supply and en sets the reference state
vsupply vin 0 pwl(0 0 1u {vdd})
ven en 0 pwl(0 0 2u 0 2.01u {vdd})
venable_bar enb 0 pwl(0 0 1u {vdd} 2u {vdd} 2.01u 0)
vmode mode 0 {vdd}
vreference vref 0 0.9
vfeedback fb 0 0.9
vgate gate 0 {gate_volts_high}
voutput vout 0 1.2
vlimit ilim 0 0.6
vboost iboost 0 0.6
vcopy icopy 0 0.6
chold hold 0 10f

* bias current and floor each through the bench's own source; the copy of the pass current is an ideal sink beside the floor
xbias vin 0 en enb bias_output ilim iboost icopy hold ldo_bias
vbias bias_output iamp 0
xmirror 0 iamp mirror_tail mode ldo_mode_mirror
vtail tail mirror_tail 0
icopy_tail tail 0 0
xamp vin 0 vref fb tail gate vout ldo_error_amp
.csparam supply_volts = {vdd}
.csparam gate_volts_high = {gate_volts_high}
.csparam gate_volts_low = {gate_volts_low}
.csparam copy_mid_high = {copy_mid_high}
.csparam copy_top_high = {copy_top_high}
.csparam copy_mid_low = {copy_mid_low}
.csparam copy_top_low = {copy_top_low}

.control
save i(vbias) i(vtail) i(vgate) i(vsupply) i(voutput) i(vfeedback) v(fb) v(gate) v(en) v(hold)

* bias start-up to 90 % of its settled current and the release of hold, each timed from en
tran 5n 20u
meas tran bias_settled find i(vbias) at=19u
let bias_level = 0.9 * bias_settled
meas tran en_rise when v(en)=0.9 rise=1
meas tran bias_up when i(vbias)=bias_level rise=last
let bias_start = bias_up - en_rise
let half_supply = supply_volts / 2
meas tran hold_up when v(hold)=half_supply rise=1
let hold_start = hold_up - en_rise
meas tran tail_settled find i(vtail) at=19u
let tail_level = 0.9 * tail_settled
meas tran tail_up when i(vtail)=tail_level rise=last
let tail_start = tail_up - en_rise
set tail_settled = "$&tail_settled"
print bias_start hold_start tail_start

* dc values for the analyses that follow
alter vsupply dc = $&supply_volts
alter ven dc = $&supply_volts
alter venable_bar dc = 0

foreach mode_flag 1 0
  if $mode_flag = 1
    set mode = high
    alter vmode dc = $&supply_volts
    set gate_center = "$&gate_volts_high"
    alter vgate dc = $&gate_volts_high
    set copy_mid = "$&copy_mid_high"
    set copy_top = "$&copy_top_high"
  else
    set mode = low
    alter vmode dc = 0
    set gate_center = "$&gate_volts_low"
    alter vgate dc = $&gate_volts_low
    set copy_mid = "$&copy_mid_low"
    set copy_top = "$&copy_top_low"
  end

  * the floor alone: the operating point must hold the transient's state
  alter icopy_tail dc = 0
  op
  let tail_$mode = i(vtail)
  let supply_current_$mode = -i(vsupply)
  print tail_$mode supply_current_$mode
  if $mode_flag = 1
    let tail_op_error = abs(i(vtail) / $tail_settled - 1)
    print tail_op_error
  end

  * the copy's three points: none, the mode's middle load and its top load
  foreach point 0 1 2
    if $point = 1
      alter icopy_tail dc = $copy_mid
    end
    if $point = 2
      alter icopy_tail dc = $copy_top
    end
    op
    let total_tail_{$mode}_$point = i(vtail) + @icopy_tail[dc]
    print total_tail_{$mode}_$point

    * output current against the feedback input and against the gate
    dc vfeedback 0.8 1.0 0.001
    wrdata amplifier_input_{$mode}_$point v(fb) i(vgate)
    let gate_from = $gate_center - 0.1
    let gate_to = $gate_center + 0.1
    dc vgate $&gate_from $&gate_to 0.01
    wrdata amplifier_output_{$mode}_$point v(gate) i(vgate)

    * transconductance against frequency
    alter vfeedback ac = 1
    ac dec 20 100 100meg
    let gm_real = real(i(vgate))
    let gm_imag = imag(i(vgate))
    wrdata amplifier_gm_{$mode}_$point gm_real gm_imag
    alter vfeedback ac = 0
  end

  * the capacitances on the gate, on the floor alone
  alter icopy_tail dc = 0
  alter vgate ac = 1
  ac lin 1 100k 100k
  let omega = 2 * pi * 100k
  let miller_cap_$mode = imag(i(voutput)) / omega
  let gate_cap_$mode = imag(-i(vgate)) / omega - miller_cap_$mode
  print miller_cap_$mode gate_cap_$mode
  alter vgate ac = 0

  * the pair's input capacitance on fb, with the gate held
  alter vfeedback ac = 1
  ac lin 1 100k 100k
  let omega = 2 * pi * 100k
  let input_cap_$mode = imag(-i(vfeedback)) / omega
  print input_cap_$mode
  alter vfeedback ac = 0
end
echo end_of_figures = 1
.endc
.end
