ground current in high speed at 0.5 mA, then quiescent current in low power at no load

.include spice/ldo.spice

* supply, reference and pins through their source impedance
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vin 0.2
vreference reference 0 0.9
rreference reference vref 10k
ven en_drive 0 pwl(0 0 2u 0 2.01u {vdd})
ren en_drive en 1k
vmode mode_drive 0 pwl(0 {vdd} 41u {vdd} 41.01u 0)
rmode mode_drive mode 1k

* 1 nF of mim decoupling; 0.5 mA until mode falls, then none
xcout vout 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=550 m=550
vload load_setting 0 pwl(0 0.5 50u 0.5 51u 0)
bload vout 0 i = 1m * v(load_setting) * tanh(v(vout) / 0.02)

xdut vin 0 vref en mode vout ldo

.control
save i(vsupply) v(vout) i(vload) v(load_setting)
tran 20n 300u

* supply current less the load's, averaged once settled
let load_current = 1m * v(load_setting) * tanh(v(vout) / 0.02)
let ground_current = -i(vsupply) - load_current
meas tran high_ground avg ground_current from=30u to=40u
meas tran low_ground avg ground_current from=250u to=300u
meas tran low_start avg ground_current from=250u to=260u
meas tran low_end avg ground_current from=290u to=300u
let iq_hs_ua = 1e6 * high_ground
let iq_lp_ua = 1e6 * low_ground
let iq_lp_drift_ua = 1e6 * (low_end - low_start)
print iq_hs_ua iq_lp_ua iq_lp_drift_ua
.endc
.end
