supply current with en low, output floating and output held near 0 V

.include spice/ldo.spice

* two regulators, each with its own supply through its source impedance; mode high so the high-speed leg
* is armed
vfloating_supply floating_supply 0 pwl(0 0 1u {vdd})
rfloating_supply floating_supply floating_vin 0.2
vheld_supply held_supply 0 pwl(0 0 1u {vdd})
rheld_supply held_supply held_vin 0.2
vreference reference 0 0.9
rreference reference vref 10k
ven en_drive 0 0
ren en_drive en 1k
vmode mode_drive 0 pwl(0 0 1u {vdd})
rmode mode_drive mode 1k

* 1 nF of mim decoupling on each; one output floats, the other is held near 0 V by 100 ohm
xfloating_cout floating_vout 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=550 m=550
xheld_cout held_vout 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=550 m=550
rheld held_vout 0 100

xfloating floating_vin 0 vref en mode floating_vout ldo
xheld held_vin 0 vref en mode held_vout ldo

.control
save i(vfloating_supply) i(vheld_supply) v(floating_vout) v(held_vout)
tran 100n 200u
meas tran floating_leak avg i(vfloating_supply) from=150u to=200u
meas tran held_leak avg i(vheld_supply) from=150u to=200u
meas tran floating_vout find v(floating_vout) at=200u
let floating_ua = -1e6 * floating_leak
let held_ua = -1e6 * held_leak
let leak_ua = (floating_ua + held_ua + abs(floating_ua - held_ua)) / 2
print floating_ua held_ua floating_vout leak_ua
.endc
.end
