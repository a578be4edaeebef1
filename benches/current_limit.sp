inrush limiter: trip current on a slow load ramp, and loop margin from a small step at the gate while it limits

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

* 1 nF of mim decoupling; the load ramps 2 to 7 mA, or with vheld at 1 it is 150 ohm, which the limiter holds
xcout vout 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=550 m=550
vload load_setting 0 pwl(0 2 30u 2 130u 7)
vheld held 0 dc 0
bload vout 0 i = (1 - v(held)) * 1m * v(load_setting) * tanh(v(vout) / 0.02) + v(held) * v(vout) / 150

* 1 uA into the pass gate at 40 us, 4 % of the tail current, only in the held run
xdut vin 0 vref en mode vout fb fb gate tail tail ldo_regulator
vstep step_shape 0 pwl(0 0 40u 0 40.0002u 1)
bstep 0 gate i = 1u * v(held) * v(step_shape)

.control
save v(vout) @m.xdut.xlimit.xm10.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpass.xm1.msky130_fd_pr__pfet_01v8[id]

* trip: pass current where the pull-up reaches 1 uA
tran 20n 140u
let pull_up_ua = 1e6 * abs(@m.xdut.xlimit.xm10.msky130_fd_pr__pfet_01v8[id])
meas tran idle_ua find pull_up_ua at=29u
meas tran tripped when pull_up_ua=1 rise=1 td=30u
let pass_ma = 1000 * abs(@m.xdut.xpass.xm1.msky130_fd_pr__pfet_01v8[id])
meas tran trip_ma find pass_ma at=tripped

* Margin: held in limit by 150 ohm, pull-up current from the step onward for the fit. The 1 ns
* maximum step holds from the start of the run, so the step comes as soon as the held output settles.
alter vheld dc = 1
tran 1n 43u 40u 1n
let step_response = abs(@m.xdut.xlimit.xm10.msky130_fd_pr__pfet_01v8[id])
meas tran held_vout find v(vout) at=40u
wrdata step_limit.txt step_response
print held_vout
.endc
.end
