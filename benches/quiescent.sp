ground current in high speed at 2 and 0.5 mA, then quiescent current in low power at no load

.include spice/ldo.spice

* supply, reference and pins through their source impedance
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vin 0.2
vreference reference 0 0.9
rreference reference vref 10k
ven en_drive 0 pwl(0 0 2u 0 2.01u {vdd})
ren en_drive en 1k
vmode mode_drive 0 pwl(0 {vdd} 61u {vdd} 61.01u 0)
rmode mode_drive mode 1k

* 1 nF of mim decoupling; 2 mA, then 0.5 mA until mode falls, then none
xcout vout 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=550 m=550
vload load_setting 0 pwl(0 2 30u 2 31u 0.5 70u 0.5 71u 0)
bload vout 0 i = 1m * v(load_setting) * tanh(v(vout) / 0.02)

xdut vin 0 vref en mode vout ldo

.control
save i(vsupply) v(vout) v(load_setting)
tran 20n 320u

* supply current less the load's, averaged once settled
let load_current = 1m * v(load_setting) * tanh(v(vout) / 0.02)
let ground_current = -i(vsupply) - load_current
meas tran full_ground avg ground_current from=20u to=30u
meas tran high_ground avg ground_current from=50u to=60u
meas tran low_ground avg ground_current from=270u to=320u
meas tran low_start avg ground_current from=270u to=280u
meas tran low_end avg ground_current from=310u to=320u
let ground_full_ua = 1e6 * full_ground
let iq_hs_ua = 1e6 * high_ground
let iq_lp_ua = 1e6 * low_ground
let iq_lp_drift_ua = 1e6 * (low_end - low_start)
print ground_full_ua iq_hs_ua iq_lp_ua iq_lp_drift_ua
.endc
.end
