bias start-up from en and from a 1 us supply ramp with en tied to vin, and from an operating point solved from zero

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

.csparam supply_volts = {vdd}

.control
* the bias cell stays schematic, so its output devices into the mode mirror and the limiter name
* the bias current and ilim
save v(en_edge) v(vout_fast)
+ @m.xedge.xregulator.xbias.xm14.msky130_fd_pr__pfet_01v8[id]
+ @m.xfast.xregulator.xbias.xm14.msky130_fd_pr__pfet_01v8[id]
+ @m.xedge.xregulator.xbias.xm15.msky130_fd_pr__pfet_01v8[id]
+ @m.xfast.xregulator.xbias.xm15.msky130_fd_pr__pfet_01v8[id]

* operating point solved from zero, with the supplies and en at their final values
alter vsupply_edge dc = $&supply_volts
alter ven dc = $&supply_volts
alter vsupply_fast dc = $&supply_volts
op
let zero_start_current = @m.xedge.xregulator.xbias.xm14.msky130_fd_pr__pfet_01v8[id]
set zero_start_current = "$&zero_start_current"
let zero_start_limit = @m.xedge.xregulator.xbias.xm15.msky130_fd_pr__pfet_01v8[id]
set zero_start_limit = "$&zero_start_limit"

* transient from the ramps
alter vsupply_edge dc = 0
alter ven dc = 0
alter vsupply_fast dc = 0
tran 10n 40u
let half_supply = supply_volts / 2
let edge_current = @m.xedge.xregulator.xbias.xm14.msky130_fd_pr__pfet_01v8[id]
let fast_current = @m.xfast.xregulator.xbias.xm14.msky130_fd_pr__pfet_01v8[id]
meas tran edge_final find edge_current at=40u
meas tran fast_final find fast_current at=40u
let edge_target = 0.9 * edge_final
let fast_target = 0.9 * fast_final
meas tran en_rise when v(en_edge)=half_supply rise=1
meas tran edge_started when edge_current=edge_target rise=1
meas tran fast_started when fast_current=fast_target rise=1
meas tran vout_peak_v max v(vout_fast) from=0 to=40u

* ilim, the limiter's reference, from en and from the fast ramp
let edge_limit = @m.xedge.xregulator.xbias.xm15.msky130_fd_pr__pfet_01v8[id]
let fast_limit = @m.xfast.xregulator.xbias.xm15.msky130_fd_pr__pfet_01v8[id]
meas tran edge_limit_final find edge_limit at=40u
meas tran fast_limit_final find fast_limit at=40u
let edge_limit_target = 0.9 * edge_limit_final
let fast_limit_target = 0.9 * fast_limit_final
meas tran edge_limit_started when edge_limit=edge_limit_target rise=1
meas tran fast_limit_started when fast_limit=fast_limit_target rise=1
let limit_edge_us = 1e6 * (edge_limit_started - en_rise)
let limit_fast_us = 1e6 * (fast_limit_started - 1u)

* start times: from en, and from the end of the fast ramp
let start_edge_us = 1e6 * (edge_started - en_rise)
let start_fast_us = 1e6 * (fast_started - 1u)
* compose would read a negative second value as a subtraction, so the later start is taken directly
let start_us = (start_edge_us + start_fast_us + abs(start_edge_us - start_fast_us)) / 2
let ilim_start_us = (limit_edge_us + limit_fast_us + abs(limit_edge_us - limit_fast_us)) / 2
let zero_start_ratio = $zero_start_current / edge_final
let zero_limit_ratio = $zero_start_limit / edge_limit_final
print start_edge_us start_fast_us limit_edge_us limit_fast_us zero_start_ratio zero_limit_ratio vout_peak_v
if zero_start_ratio > 0.9
  print start_us
  if zero_limit_ratio > 0.9
    print ilim_start_us
  end
else
  echo the operating point solved from zero is not the running state, so no start time is printed
end
.endc
.end
