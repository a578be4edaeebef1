load steps inside low power: entered from settled high speed at 0.5 mA, then 0.5 to 0 mA and 0 to 0.5 mA with 1 us edges

.include spice/ldo.spice

* supply, reference and pins through their source impedance
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vin 0.2
vreference reference 0 0.9
rreference reference vref 10k
ven en_drive 0 pwl(0 0 2u 0 2.01u {vdd})
ren en_drive en 1k
vmode mode_drive 0 pwl(0 {vdd} 45u {vdd} 45.01u 0)
rmode mode_drive mode 1k

* 1 nF of mim decoupling; load in mA with 1 us edges: 0.5, mode low, 0, 0.5
xcout vout 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=550 m=550
vload load_setting 0 pwl(0 0.5 60u 0.5 61u 0 200u 0 201u 0.5)
bload vout 0 i = 1m * v(load_setting) * tanh(v(vout) / 0.02)

xdut vin 0 vref en mode vout ldo

.control
save v(vout)
tran 20n 320u
meas tran vout_min_v min v(vout) from=55u to=320u
meas tran vout_max_v max v(vout) from=55u to=320u
.endc
.end
