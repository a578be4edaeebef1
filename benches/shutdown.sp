supply current with en low

.include spice/ldo.spice

* supply, reference and pins through their source impedance; mode high so the high-speed leg is armed
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vin 0.2
vreference reference 0 0.9
rreference reference vref 10k
ven en_drive 0 0
ren en_drive en 1k
vmode mode_drive 0 pwl(0 0 1u {vdd})
rmode mode_drive mode 1k

* 1 nF of mim decoupling, no load
xcout vout 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=550 m=550

xdut vin 0 vref en mode vout ldo

.control
save i(vsupply) v(vout)
tran 100n 200u
meas tran leak avg i(vsupply) from=150u to=200u
let leak_ua = -1e6 * leak
print leak_ua
.endc
.end
