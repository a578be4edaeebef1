settled output at 0.5 and 2 mA in high speed, then at 0.5 and 0 mA in low power

.include spice/ldo.spice

* supply, reference and pins through their source impedance
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vin 0.2
vreference reference 0 0.9
rreference reference vref 10k
ven en_drive 0 pwl(0 0 2u 0 2.01u {vdd})
ren en_drive en 1k
vmode mode_drive 0 pwl(0 {vdd} 62u {vdd} 62.01u 0)
rmode mode_drive mode 1k

* 1 nF of mim decoupling; load in mA, with 1 us edges, fading out below 50 mV
xcout vout 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=550 m=550
vload load_setting 0 pwl(0 0.5 31u 0.5 32u 2 51u 2 52u 0.5 101u 0.5 102u 0)
bload vout 0 i = 1m * v(load_setting) * tanh(v(vout) / 0.02)

xdut vin 0 vref en mode vout ldo

.control
* the gate boost stays schematic, so its switch names the current that it sinks from the gate
save v(vout) @m.xdut.xregulator.xboost.xm21.msky130_fd_pr__nfet_01v8[id]
tran 20n 350u

* mode falls at 62 us with 0.5 mA still drawn, and the load leaves at 101 us
meas tran high_half_min min v(vout) from=25u to=30u
meas tran high_half_max max v(vout) from=25u to=30u
meas tran high_full_min min v(vout) from=45u to=50u
meas tran high_full_max max v(vout) from=45u to=50u
meas tran low_half_min min v(vout) from=90u to=100u
meas tran low_half_max max v(vout) from=90u to=100u
meas tran low_none_min min v(vout) from=300u to=350u
meas tran low_none_max max v(vout) from=300u to=350u

* each window's two halves must agree within 0.2 mV, so that no reading is taken while the output moves
meas tran high_half_early avg v(vout) from=25u to=27.5u
meas tran high_half_late avg v(vout) from=27.5u to=30u
meas tran high_full_early avg v(vout) from=45u to=47.5u
meas tran high_full_late avg v(vout) from=47.5u to=50u
meas tran low_half_early avg v(vout) from=90u to=95u
meas tran low_half_late avg v(vout) from=95u to=100u
meas tran low_none_early avg v(vout) from=300u to=325u
meas tran low_none_late avg v(vout) from=325u to=350u
compose earlies values $&high_half_early $&high_full_early $&low_half_early $&low_none_early
compose lates values $&high_half_late $&high_full_late $&low_half_late $&low_none_late
let drift_mv = 1000 * maximum(abs(earlies - lates))
print drift_mv

* the gate boost's current in the settled windows, which must be leakage alone
let boost_na = 1e9 * abs(@m.xdut.xregulator.xboost.xm21.msky130_fd_pr__nfet_01v8[id])
meas tran boost_high_half max boost_na from=25u to=30u
meas tran boost_high_full max boost_na from=45u to=50u
meas tran boost_low_half max boost_na from=90u to=100u
meas tran boost_low_none max boost_na from=300u to=350u
compose boosts values $&boost_high_half $&boost_high_full $&boost_low_half $&boost_low_none
let boost_idle_na = maximum(boosts)
print boost_idle_na

compose lows values $&high_half_min $&high_full_min $&low_half_min $&low_none_min
compose highs values $&high_half_max $&high_full_max $&low_half_max $&low_none_max
if drift_mv < 0.2
  let vout_min_v = minimum(lows)
  let vout_max_v = maximum(highs)
  print vout_min_v vout_max_v
else
  echo the output still moves in a window, so no settled output is printed
end
.endc
.end
