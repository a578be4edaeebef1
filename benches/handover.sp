mode handovers in the stated order: mode falls with 0.5 mA still drawn, and rises before the load exceeds 0.5 mA

.include spice/ldo.spice

* supply, reference and pins through their source impedance
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vin 0.2
vreference reference 0 0.9
rreference reference vref 10k
ven en_drive 0 pwl(0 0 2u 0 2.01u {vdd})
ren en_drive en 1k
vmode mode_drive 0 pwl(0 {vdd} 45u {vdd} 45.01u 0 150u 0 150.01u {vdd})
rmode mode_drive mode 1k

* 1 nF of mim decoupling; load in mA with 1 us edges: 2, 0.5, mode low, mode high, 2
xcout vout 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=550 m=550
vload load_setting 0 pwl(0 2 30u 2 31u 0.5 165u 0.5 166u 2)
bload vout 0 i = 1m * v(load_setting) * tanh(v(vout) / 0.02)

xdut vin 0 vref en mode vout ldo

.control
save v(vout)
tran 20n 190u
meas tran vout_min_v min v(vout) from=25u to=190u
meas tran vout_max_v max v(vout) from=25u to=190u
.endc
.end
