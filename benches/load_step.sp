high-speed undershoot for a 0.5 to 2 mA step with 1 us edges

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

* 1 nF of mim decoupling; load in mA stepped at 30 us
xcout vout 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=550 m=550
vload load_setting 0 pwl(0 0.5 30u 0.5 31u 2)
bload vout 0 i = 1m * v(load_setting) * tanh(v(vout) / 0.02)

xdut vin 0 vref en mode vout ldo

.control
save v(vout)
tran 10n 45u
meas tran before avg v(vout) from=25u to=30u
meas tran lowest min v(vout) from=30u to=45u
let undershoot_mv = 1000 * (before - lowest)
print undershoot_mv
.endc
.end
