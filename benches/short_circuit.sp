short circuit: high speed settled at 0.5 mA, then 1 ohm from vout to ground with a 100 ns edge

.include spice/ldo.spice

* supply, reference and pins through their source impedance
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vin 0.2
vreference reference 0 0.9
rreference reference vref 10k
ven en_drive 0 pwl(0 0 2u 0 2.01u {vdd})
ren en_drive en 1k
vmode mode_drive 0 {vdd}
rmode mode_drive mode 1k

* 1 nF of mim decoupling and 0.5 mA; the short's conductance ramps to 1 S in 100 ns at 30 us
xcout vout 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=550 m=550
bload vout 0 i = 0.5m * tanh(v(vout) / 0.02)
vshort short_conductance 0 pwl(0 0 30u 0 30.1u 1)
bshort vout 0 i = v(short_conductance) * v(vout)

xdut vin 0 vref en mode vout ldo

.control
save v(vout) i(vsupply)
tran 10n 60u

* supply current before the short, its peak after it, and the settled value
let supply_ma = -1000 * i(vsupply)
meas tran before_ma avg supply_ma from=25u to=30u
meas tran short_peak_ma max supply_ma from=30u to=60u
meas tran settling_ma avg supply_ma from=50u to=55u
meas tran settled_ma avg supply_ma from=55u to=60u
meas tran short_vout avg v(vout) from=55u to=60u
let short_vout_mv = 1000 * short_vout
let short_drift = abs(settled_ma / settling_ma - 1)
print before_ma short_peak_ma short_vout_mv short_drift

* a current still moving by 1 % in its last 10 us is no settled figure
if short_drift < 0.01
  let short_ma = settled_ma
  print short_ma
end
.endc
.end
