loop gain by tian's double injection at fb, high speed 0.1 to 2 mA and low power 0 to 0.5 mA

.include spice/ldo.spice

* supply and pins: ramps for the reference transient, then dc values set by alter for the ac runs
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vin 0.2
vreference reference 0 0.9
rreference reference vref 10k
ven en_drive 0 pwl(0 0 2u 0 2.01u {vdd})
ren en_drive en 1k
vmode mode_drive 0 pwl(0 {vdd} 80u {vdd} 80.01u 0)
rmode mode_drive mode 1k

* 1 nF of mim decoupling, and a load in mA set by vload that fades out below 50 mV; the staircase
* settles each case of the ac runs in turn, high speed then low power, with mode falling at 0.5 mA
xcout vout 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=550 m=550
vload load_setting 0 pwl(0 2 25u 2 25.1u 1 40u 1 40.1u 0.5 55u 0.5 55.1u 0.1 70u 0.1 70.1u 0.5 95u 0.5
+ 95.1u 0.1 110u 0.1 110.1u 0)
bload vout 0 i = 1m * v(load_setting) * tanh(v(vout) / 0.02)

* The loop is broken at fb between the divider and the pair's gate, with a voltage probe in series and a
* current probe into the pair's side, so that both sides keep their closed-loop loads.
xdut vin 0 vref en mode vout divider amplifier_input gate amplifier_tail tail ldo_regulator
vinject amplifier_input divider dc 0 ac 0
iinject 0 amplifier_input dc 0 ac 0
vtail amplifier_tail tail 0
.csparam supply_volts = {vdd}

* Each operating point starts from the staircase's settled state on the regulator's nets, which the
* control block sets case by case, because from the default start high speed at 2 mA fails gmin and
* source stepping at sf, -40 C and 1.6 V.
.param start_vin=0 start_vref=0 start_en=0 start_vout=0 start_divider=0 start_amplifier_input=0
+ start_gate=0 start_amplifier_tail=0 start_tail=0 start_enb=0 start_hold=0 start_iamp=0 start_ilim=0
+ start_iboost=0 start_icopy=0 start_level=0
.nodeset v(vin)={start_vin} v(vref)={start_vref} v(en)={start_en} v(vout)={start_vout}
+ v(divider)={start_divider} v(amplifier_input)={start_amplifier_input} v(gate)={start_gate}
+ v(amplifier_tail)={start_amplifier_tail} v(tail)={start_tail} v(xdut.enb)={start_enb}
+ v(xdut.hold)={start_hold} v(xdut.iamp)={start_iamp} v(xdut.ilim)={start_ilim}
+ v(xdut.iboost)={start_iboost} v(xdut.icopy)={start_icopy} v(xdut.level)={start_level}

.control
save v(vout) v(divider) v(amplifier_input) i(vinject) i(vtail) v(vin) v(vref) v(en) v(gate) v(amplifier_tail)
+ v(tail) v(xdut.enb) v(xdut.hold) v(xdut.iamp) v(xdut.ilim) v(xdut.iboost) v(xdut.icopy) v(xdut.level)

* cases: load in mA, mode, and the staircase's time at which the transient has settled at that load;
* the last is high speed at no load, reported only, with no settled reading, and it starts from low
* power's settled state at no load
compose load_table values 2 1 0.5 0.1 0.5 0.1 0 0
compose mode_table values 1 1 1 1 0 0 0 1
compose settled_table values 24u 39u 54u 69u 94u 109u 169u 169u

* tail current of a transient that starts with the supply and en, at each case
tran 20n 170u
let tail_settled = vector(8)
foreach case 0 1 2 3 4 5 6
  let at_time = settled_table[$case]
  meas tran settled find i(vtail) at=$&at_time
  let tail_settled[$case] = settled
end
set transient = $curplot

* one operating point and two ac runs a case
set worst_tail_error = 0
set pm_hs = 1000
set pm_lp = 1000
set voided = 0
foreach case 0 1 2 3 4 5 6 7
  * start from the settled state
  setplot $transient
  let at_time = settled_table[$case]
  foreach net vin vref en vout divider amplifier_input gate amplifier_tail tail
    meas tran start_value find v($net) at=$&at_time
    alterparam start_$net = $&start_value
  end
  foreach net enb hold iamp ilim iboost icopy level
    meas tran start_value find v(xdut.$net) at=$&at_time
    alterparam start_$net = $&start_value
  end
  reset
  alter vsupply dc = $&supply_volts
  alter ven dc = $&supply_volts

  let load_ma = load_table[$case]
  let mode_flag = mode_table[$case]
  let mode_volts = mode_flag * supply_volts
  set load_now = "$&load_ma"
  set mode_now = "$&mode_flag"
  alter vload dc = $load_now
  alter vmode dc = $&mode_volts

  * ngspice's fallback for an operating point that fails is a transient from each source's value at
  * time zero, so the ramps are made flat at the case's values, and the fallback runs 100 us to settle
  alter @vsupply[pwl] = [ 0 $&supply_volts 1 $&supply_volts ]
  alter @ven[pwl] = [ 0 $&supply_volts 1 $&supply_volts ]
  alter @vload[pwl] = [ 0 $load_now 1 $load_now ]
  alter @vmode[pwl] = [ 0 $&mode_volts 1 $&mode_volts ]
  optran 1 1 1 100n 100u 0
  op
  let tail_op = i(vtail)
  set tail_now = "$&tail_op"
  if $case < 7
    let tail_error = abs(tail_op / {$transient}.tail_settled[$case] - 1)
    let previous = $worst_tail_error
    if tail_error > previous
      set worst_tail_error = "$&tail_error"
    end
  end

  * run 1: voltage injected in series
  alter vinject acmag = 1
  alter iinject acmag = 0
  ac dec 40 10 100meg
  let voltage_one = v(amplifier_input)
  let current_one = i(vinject)
  set first = $curplot

  * run 2: current injected into the pair's side
  alter vinject acmag = 0
  alter iinject acmag = 1
  ac dec 40 10 100meg
  let voltage_two = v(amplifier_input)
  let current_two = i(vinject)
  let loop_gain = -1 / (1 - 1 / (2 * ({$first}.current_one * voltage_two - {$first}.voltage_one * current_two) + {$first}.voltage_one + current_two))
  let gain_db = db(loop_gain)
  let phase_deg = 180 / pi * cph(loop_gain)

  * A case whose gain never falls through 0 dB has no margin, so it voids its group's figure.
  let crossing = 0
  meas ac crossing when gain_db=0 fall=last
  let found = crossing
  if found > 0
    meas ac phase_at find phase_deg at=crossing
    let margin = 180 + phase_at
  else
    let margin = -1000
  end
  echo case $case load $load_now ma mode $mode_now tail $tail_now margin $&margin crossing $&crossing
  if $case = 7
    set pm_hs_noload = "$&margin"
  end
  if $case = 3
    set pm_hs_light = "$&margin"
  end
  if $case < 3
    let previous = $pm_hs
    if margin < previous
      set pm_hs = "$&margin"
    end
  end
  if $case > 3
    if $case < 7
      let previous = $pm_lp
      if margin < previous
        set pm_lp = "$&margin"
      end
    end
  end
end

* margins only from operating points whose tail current matches the settled transient's
let tail_op_error = $worst_tail_error
print tail_op_error
if tail_op_error < 0.1
  let pm_hs_deg = $pm_hs
  let pm_hs_light_deg = $pm_hs_light
  let pm_lp_deg = $pm_lp
  let pm_hs_noload_deg = $pm_hs_noload
  if pm_hs_deg > -1000
    print pm_hs_deg
  else
    echo a high-speed case from 0.5 to 2 mA has no crossing, so pm_hs_deg is void
  end
  if pm_hs_light_deg > -1000
    print pm_hs_light_deg
  else
    echo high speed at 0.1 mA has no crossing, so pm_hs_light_deg is void
  end
  if pm_lp_deg > -1000
    print pm_lp_deg
  else
    echo a low-power case has no crossing, so pm_lp_deg is void
  end
  print pm_hs_noload_deg
else
  echo operating point differs from the settled transient, so no margin is printed
end
.endc
.end
