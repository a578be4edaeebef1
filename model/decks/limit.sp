current limit: the most that the output can draw while the amplifier sinks its whole tail from the gate, at four loads

* The bias is self-biased, so the limit is read at the end of a transient that starts with the supply
* and en. The output is 1 nF and 150 ohm, as in the current limit bench, since the limiter's loop needs
* the output pole.
vsupply vin 0 pwl(0 0 1u {vdd})
ven en 0 pwl(0 0 2u 0 2.01u {vdd})
venable_bar enb 0 pwl(0 0 1u {vdd} 2u {vdd} 2.01u 0)
xcout vout 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=550 m=550
rload vout 0 150
vmirror iamp 0 0.6
chold hold 0 10f
isink gate 0 {tail_sink}
xbias vin 0 en enb iamp ilim iboost icopy hold ldo_bias
xlimit vin 0 gate ilim vout ldo_current_limit
xpass vin 0 gate vout fb ldo_pass

.control
save v(vout)

* The held output at 250, 150, 75 and 25 ohm goes into a table in the constant plot, which every
* transient can write to, so that the held current is known from about 1 V down to 0.1 V out.
setplot const
compose foldback_load values 250 150 75 25
compose foldback_volts values 0 0 0 0
compose foldback_volts_before values 0 0 0 0
let point = 0

* 150 ohm first, whose held current is the model's limit
tran 10n 40u
meas tran output_volts find v(vout) at=39u
meas tran output_volts_before find v(vout) at=35u
let limit_drift = abs(output_volts / output_volts_before - 1)
let load_current = output_volts / 150
print load_current limit_drift
let foldback_volts[1] = output_volts
let foldback_volts_before[1] = output_volts_before

foreach load 250 150 75 25
  if $load <> 150
    alter rload = $load
    tran 10n 40u
    meas tran held_volts find v(vout) at=39u
    meas tran held_volts_before find v(vout) at=35u
    let foldback_volts[point] = held_volts
    let foldback_volts_before[point] = held_volts_before
  end
  let point = point + 1
end
setplot new
let load = foldback_load
let held = foldback_volts
let held_before = foldback_volts_before
setscale load
wrdata limit_foldback held held_before
echo end_of_figures = 1
.endc
.end
