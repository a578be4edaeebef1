high-speed psrr at 10 khz and 2 mA

.include spice/ldo.spice

* supply and pins: ramps for the reference transient, then dc values set by alter for the ac run
vsupply supply 0 pwl(0 0 1u {vdd}) ac 1
rsupply supply vin 0.2
vreference reference 0 0.9
rreference reference vref 10k
ven en_drive 0 pwl(0 0 2u 0 2.01u {vdd})
ren en_drive en 1k
vmode mode_drive 0 {vdd}
rmode mode_drive mode 1k

* 1 nF of mim decoupling and 2 mA, fading out below 50 mV
xcout vout 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=550 m=550
bload vout 0 i = 2m * tanh(v(vout) / 0.02)

xdut vin 0 vref en mode vout ldo
.csparam supply_volts = {vdd}

.control
* the bias cell stays schematic, so its output device into the mode mirror names the bias current
save v(vout) v(vin) @m.xdut.xregulator.xbias.xm14.msky130_fd_pr__pfet_01v8[id]

* bias current of a transient that starts with the supply and en
tran 20n 30u
meas tran settled find @m.xdut.xregulator.xbias.xm14.msky130_fd_pr__pfet_01v8[id] at=29u
set bias_settled = "$&settled"

* the operating point of the ac run must match it
alter vsupply dc = $&supply_volts
alter ven dc = $&supply_volts
op
let bias = @m.xdut.xregulator.xbias.xm14.msky130_fd_pr__pfet_01v8[id]
let bias_op_error = abs(bias / $bias_settled - 1)
set bias_op_error = "$&bias_op_error"
ac dec 20 100 1meg
let rejection = -db(v(vout) / v(vin))
meas ac rejection_at find rejection at=10k
let bias_op_error = $bias_op_error
print bias_op_error
if bias_op_error < 0.1
  let psrr_db = rejection_at
  print psrr_db
else
  echo operating point differs from the settled transient, so no psrr is printed
end
.endc
.end
