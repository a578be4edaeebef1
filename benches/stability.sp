loop gain broken at fb, high speed 0.5 to 2 mA and low power 0 to 0.5 mA

.include spice/ldo.spice

* supply and pins: ramps for the reference transient, then dc values set by alter for the ac runs
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vin 0.2
vreference reference 0 0.9
rreference reference vref 10k
ven en_drive 0 pwl(0 0 2u 0 2.01u {vdd})
ren en_drive en 1k
vmode mode_drive 0 pwl(0 {vdd} 31u {vdd} 31.01u 0)
rmode mode_drive mode 1k

* 1 nF of mim decoupling, and a load in mA set by vload that fades out below 50 mV
xcout vout 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=550 m=550
vload load_setting 0 dc 0.5
bload vout 0 i = 1m * v(load_setting) * tanh(v(vout) / 0.02)

* loop broken at fb: the inductor closes it at dc, the capacitor injects the probe
xdut vin 0 vref en mode vout divider amplifier_input gate ldo_regulator
lbreak divider amplifier_input 1e9
cinject amplifier_input probe 1
vprobe probe 0 dc 0 ac 1
.csparam supply_volts = {vdd}

.control
* the bias cell stays schematic, so its output device into the mode mirror names the bias current
save v(vout) v(divider) v(amplifier_input) @m.xdut.xbias.xm14.msky130_fd_pr__pfet_01v8[id]

* cases: load in mA and mode; the last is high speed at no load, reported only
compose load_table values 0.5 1 2 0 0.1 0.5 0
compose mode_table values 1 1 1 0 0 0 1

* bias current of a transient that starts with the supply and en, high speed then low power, loop closed
alter lbreak = 1n
alter cinject = 1f
tran 20n 40u
meas tran settled_high find @m.xdut.xbias.xm14.msky130_fd_pr__pfet_01v8[id] at=30u
meas tran settled_low find @m.xdut.xbias.xm14.msky130_fd_pr__pfet_01v8[id] at=39u
set bias_settled_high = "$&settled_high"
set bias_settled_low = "$&settled_low"

* one operating point and ac run a case
alter vsupply dc = $&supply_volts
alter ven dc = $&supply_volts
alter lbreak = 1e9
alter cinject = 1
set worst_bias_error = 0
set pm_hs = 1000
set pm_lp = 1000
foreach case 0 1 2 3 4 5 6
  let load_ma = load_table[$case]
  let mode_flag = mode_table[$case]
  let mode_volts = mode_flag * supply_volts
  set load_now = "$&load_ma"
  set mode_now = "$&mode_flag"
  alter vload dc = $load_now
  alter vmode dc = $&mode_volts
  op
  let bias = @m.xdut.xbias.xm14.msky130_fd_pr__pfet_01v8[id]
  if $mode_now > 0.5
    let bias_error = abs(bias / $bias_settled_high - 1)
  else
    let bias_error = abs(bias / $bias_settled_low - 1)
  end
  let previous = $worst_bias_error
  if bias_error > previous
    set worst_bias_error = "$&bias_error"
  end
  ac dec 40 10 100meg
  let gain = -v(divider) / v(amplifier_input)
  let gain_db = db(gain)
  let phase_deg = 180 / pi * cph(gain)
  meas ac crossing when gain_db=0 fall=last
  meas ac phase_at find phase_deg at=crossing
  let margin = 180 + phase_at
  echo case $case load $load_now ma mode $mode_now margin $&margin crossing $&crossing
  if $case = 6
    set pm_hs_noload = "$&margin"
  else
    if $mode_now > 0.5
      let previous = $pm_hs
      if margin < previous
        set pm_hs = "$&margin"
      end
    else
      let previous = $pm_lp
      if margin < previous
        set pm_lp = "$&margin"
      end
    end
  end
end

* margins only from operating points that match the settled transient
let bias_op_error = $worst_bias_error
print bias_op_error
if bias_op_error < 0.1
  let pm_hs_deg = $pm_hs
  let pm_lp_deg = $pm_lp
  let pm_hs_noload_deg = $pm_hs_noload
  print pm_hs_deg pm_lp_deg pm_hs_noload_deg
else
  echo operating point differs from the settled transient, so no margin is printed
end
.endc
.end
