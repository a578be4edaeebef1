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

* The operating point starts from the transient's settled state on the regulator's nets, which the
* control block sets, because from the default start it fails gmin and source stepping at sf, -40 C
* and 1.6 V with res and cap low.
.param start_vin=0 start_vref=0 start_en=0 start_vout=0 start_fb=0 start_gate=0 start_tail=0 start_enb=0
+ start_hold=0 start_iamp=0 start_ilim=0 start_iboost=0 start_icopy=0 start_level=0
.nodeset v(vin)={start_vin} v(vref)={start_vref} v(en)={start_en} v(vout)={start_vout} v(xdut.fb)={start_fb}
+ v(xdut.gate)={start_gate} v(xdut.tail)={start_tail} v(xdut.xregulator.enb)={start_enb}
+ v(xdut.xregulator.hold)={start_hold} v(xdut.xregulator.iamp)={start_iamp}
+ v(xdut.xregulator.ilim)={start_ilim} v(xdut.xregulator.iboost)={start_iboost}
+ v(xdut.xregulator.icopy)={start_icopy} v(xdut.xregulator.level)={start_level}

.control
* the bias cell stays schematic, so its output device into the mode mirror names the bias current
save v(vout) v(vin) @m.xdut.xregulator.xbias.xm14.msky130_fd_pr__pfet_01v8[id] v(vref) v(en) v(xdut.fb)
+ v(xdut.gate) v(xdut.tail) v(xdut.xregulator.enb) v(xdut.xregulator.hold) v(xdut.xregulator.iamp)
+ v(xdut.xregulator.ilim) v(xdut.xregulator.iboost) v(xdut.xregulator.icopy) v(xdut.xregulator.level)

* bias current of a transient that starts with the supply and en
tran 20n 30u
meas tran settled find @m.xdut.xregulator.xbias.xm14.msky130_fd_pr__pfet_01v8[id] at=29u
set bias_settled = "$&settled"

* start from the settled state
foreach net vin vref en vout
  meas tran start_value find v($net) at=29u
  alterparam start_$net = $&start_value
end
foreach net fb gate tail
  meas tran start_value find v(xdut.$net) at=29u
  alterparam start_$net = $&start_value
end
foreach net enb hold iamp ilim iboost icopy level
  meas tran start_value find v(xdut.xregulator.$net) at=29u
  alterparam start_$net = $&start_value
end
reset

* the operating point of the ac run must match it
alter vsupply dc = $&supply_volts
alter ven dc = $&supply_volts

* ngspice's fallback for an operating point that fails is a transient from each source's value at time
* zero, so the ramps are made flat, and the fallback runs 100 us to settle
alter @vsupply[pwl] = [ 0 $&supply_volts 1 $&supply_volts ]
alter @ven[pwl] = [ 0 $&supply_volts 1 $&supply_volts ]
optran 1 1 1 100n 100u 0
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
