mode mirror tail current in each mode, into the error amplifier's pair

* supply, and the bias's 1 uA into iref, both ramped from zero
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vin 0.2
ireference vin iref pwl(0 0 1u 1u)

* mode high, then low, through its driver's impedance
vmode mode_drive 0 pwl(0 0 1u {vdd} 20u {vdd} 20.01u 0)
rmode mode_drive mode 1k

* next stage: the amplifier's lvt pair with both gates at 0.9 V; vtail reads the tail current, because the
* mirror's device names do not survive extraction
vgates gates 0 0.9
xpair1 vin gates pair_source 0 sky130_fd_pr__nfet_01v8_lvt L=1.55 W=73.5 nf=8
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xpair2 vin gates pair_source 0 sky130_fd_pr__nfet_01v8_lvt L=1.55 W=73.5 nf=8
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vtail pair_source tail 0

xdut 0 iref tail mode ldo_mode_mirror

.control
save i(vtail) v(tail)
tran 20n 40u

* each mode's current and tail voltage, averaged over the last 4 us before the mode changes and at the end
meas tran high_speed avg i(vtail) from=15u to=19u
meas tran low_power avg i(vtail) from=35u to=39u
meas tran high_speed_tail avg v(tail) from=15u to=19u
meas tran low_power_tail avg v(tail) from=35u to=39u

* currents only where they have settled: the first half of each window within 1 % of the whole
meas tran high_speed_early avg i(vtail) from=15u to=17u
meas tran low_power_early avg i(vtail) from=35u to=37u
let high_speed_drift = abs(high_speed_early / high_speed - 1)
let low_power_drift = abs(low_power_early / low_power - 1)
if high_speed_drift < 0.01
  let tail_hs_ua = 1e6 * high_speed
  print tail_hs_ua
else
  echo high-speed tail current still moving, so none is printed
end
if low_power_drift < 0.01
  let tail_lp_ua = 1e6 * low_power
  print tail_lp_ua
else
  echo low-power tail current still moving, so none is printed
end
.endc
.end
