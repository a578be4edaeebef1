duty cycle: wake in high speed, carry load, change mode, sleep, wake again

.include spice/ldo.spice

* supply, reference and pins through their source impedance
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vin 0.2
vreference reference 0 0.9
rreference reference vref 10k
ven en_drive 0 pwl(0 0 5u 0 5.01u {vdd} 200u {vdd} 200.01u 0 300u 0 300.01u {vdd})
ren en_drive en 1k
vmode mode_drive 0 pwl(0 0 1u {vdd} 60u {vdd} 60.01u 0 300u 0 300.01u {vdd})
rmode mode_drive mode 1k

* 1 nF of mim decoupling
xcout vout 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=550 m=550

* 600 ohm until 40 us, then 0.5 mA, 0.1 mA from 70 us, 600 ohm again after the second wake
* The current load fades out below 50 mV, as a real load does, so the sleeping output cannot be pulled below ground.
vselect select 0 pwl(0 1 40u 1 41u 0 299u 0 300u 1)
vcurrent current 0 pwl(0 0 40u 0 41u 0.5m 70u 0.5m 71u 0.1m 300u 0.1m 301u 0)
bload vout 0 i = v(vout) / 600 * v(select) + v(current) * tanh(v(vout) / 0.02)

xdut vin 0 vref en mode vout ldo

.control
save v(vout)
tran 20n 330u
meas tran wake_high_min min v(vout) from=25u to=38u
meas tran wake_high_max max v(vout) from=25u to=38u
meas tran high_half_min min v(vout) from=52u to=58u
meas tran high_half_max max v(vout) from=52u to=58u
meas tran low_half_min min v(vout) from=64u to=69u
meas tran low_half_max max v(vout) from=64u to=69u
meas tran low_tenth_min min v(vout) from=170u to=198u
meas tran low_tenth_max max v(vout) from=170u to=198u
meas tran asleep_min_v min v(vout) from=200u to=300u
meas tran rewake_min min v(vout) from=318u to=330u
meas tran rewake_max max v(vout) from=318u to=330u

* worst settled error, from the extremes of each window so that a drifting output reads as an error
compose extremes values $&wake_high_min $&wake_high_max $&high_half_min $&high_half_max $&low_half_min $&low_half_max $&low_tenth_min $&low_tenth_max $&rewake_min $&rewake_max
let error_mv = 1000 * maximum(abs(extremes - 1.2))
print error_mv
.endc
.end
