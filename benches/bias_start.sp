bias start-up from en, from 1 us and 10 ms supply ramps with en tied to vin, and from an operating point solved from zero

.include spice/ldo.spice

* shared reference
vreference reference 0 0.9

* case edge: supply settled, en rises at 5 us
vsupply_edge supply_edge 0 pwl(0 0 1u {vdd})
rsupply_edge supply_edge vin_edge 0.2
rreference_edge reference vref_edge 10k
ven en_drive 0 pwl(0 0 5u 0 5.01u {vdd})
ren en_drive en_edge 1k
rmode_edge vin_edge mode_edge 1k
xcout_edge vout_edge 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=550 m=550
xedge vin_edge 0 vref_edge en_edge mode_edge vout_edge ldo

* case fast: supply ramps in 1 us with en tied to vin, no load
vsupply_fast supply_fast 0 pwl(0 0 1u {vdd})
rsupply_fast supply_fast vin_fast 0.2
rreference_fast reference vref_fast 10k
ren_fast vin_fast en_fast 1k
rmode_fast vin_fast mode_fast 1k
xcout_fast vout_fast 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=550 m=550
xfast vin_fast 0 vref_fast en_fast mode_fast vout_fast ldo

* case slow: supply ramps in 10 ms with en tied to vin
vsupply_slow supply_slow 0 pwl(0 0 10m {vdd})
rsupply_slow supply_slow vin_slow 0.2
rreference_slow reference vref_slow 10k
ren_slow vin_slow en_slow 1k
rmode_slow vin_slow mode_slow 1k
xcout_slow vout_slow 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=550 m=550
xslow vin_slow 0 vref_slow en_slow mode_slow vout_slow ldo

.csparam supply_volts = {vdd}

.control
let edge_current = @m.xedge.xregulator.xmirror.xm1.msky130_fd_pr__nfet_01v8[id]
save v(en_edge) v(vout_fast) v(vin_slow)
+ @m.xedge.xregulator.xmirror.xm1.msky130_fd_pr__nfet_01v8[id]
+ @m.xfast.xregulator.xmirror.xm1.msky130_fd_pr__nfet_01v8[id]
+ @m.xslow.xregulator.xmirror.xm1.msky130_fd_pr__nfet_01v8[id]

* operating point solved from zero, with the supplies and en at their final values
alter vsupply_edge dc = $&supply_volts
alter ven dc = $&supply_volts
alter vsupply_fast dc = $&supply_volts
alter vsupply_slow dc = $&supply_volts
op
let zero_start_current = @m.xedge.xregulator.xmirror.xm1.msky130_fd_pr__nfet_01v8[id]
set zero_start_current = "$&zero_start_current"

* the reference current is the mode mirror's diode current
alter vsupply_edge dc = 0
alter ven dc = 0
alter vsupply_fast dc = 0
alter vsupply_slow dc = 0
tran 10n 10.01m
let half_supply = supply_volts / 2
meas tran edge_final find @m.xedge.xregulator.xmirror.xm1.msky130_fd_pr__nfet_01v8[id] at=40u
meas tran fast_final find @m.xfast.xregulator.xmirror.xm1.msky130_fd_pr__nfet_01v8[id] at=40u
meas tran slow_final find @m.xslow.xregulator.xmirror.xm1.msky130_fd_pr__nfet_01v8[id] at=10.01m
let edge_target = 0.9 * edge_final
let fast_target = 0.9 * fast_final
let slow_target = 0.9 * slow_final
meas tran en_rise when v(en_edge)=half_supply rise=1
meas tran edge_started when @m.xedge.xregulator.xmirror.xm1.msky130_fd_pr__nfet_01v8[id]=edge_target rise=1
meas tran fast_started when @m.xfast.xregulator.xmirror.xm1.msky130_fd_pr__nfet_01v8[id]=fast_target rise=1
meas tran slow_started when @m.xslow.xregulator.xmirror.xm1.msky130_fd_pr__nfet_01v8[id]=slow_target rise=1
let slow_near_top = 0.98 * supply_volts
meas tran slow_near_end when v(vin_slow)=slow_near_top rise=1
meas tran vout_peak_v max v(vout_fast) from=0 to=40u

* start times: from en, from the end of the fast ramp, and from the slow ramp reaching 98 % of the supply
let start_edge_us = 1e6 * (edge_started - en_rise)
let start_fast_us = 1e6 * (fast_started - 1u)
let start_slow_us = 1e6 * (slow_started - slow_near_end)
compose starts values $&start_edge_us $&start_fast_us $&start_slow_us
let start_us = maximum(starts)
let zero_start_ratio = $zero_start_current / edge_final
print start_edge_us start_fast_us start_slow_us zero_start_ratio vout_peak_v
if zero_start_ratio > 0.9
  print start_us
else
  echo the operating point solved from zero is not the running state, so no start time is printed
end
.endc
.end
