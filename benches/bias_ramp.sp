bias start-up from a 10 ms supply ramp with en tied to vin

.include spice/ldo.spice

* supply ramps in 10 ms with en and mode tied to vin, no load
vsupply supply 0 pwl(0 0 10m {vdd})
rsupply supply vin 0.2
vreference reference 0 0.9
rreference reference vref 10k
ren vin en 1k
rmode vin mode 1k
xcout vout 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=550 m=550
xdut vin 0 vref en mode vout ldo

.csparam supply_volts = {vdd}

.control
* the bias cell stays schematic, so its output device into the mode mirror names the bias current
save v(vin) @m.xdut.xregulator.xbias.xm14.msky130_fd_pr__pfet_01v8[id]

* a 100 ns step still resolves a start of 2 us
tran 100n 10.04m 0 100n
let bias_current = @m.xdut.xregulator.xbias.xm14.msky130_fd_pr__pfet_01v8[id]
meas tran final find bias_current at=10.04m
let target = 0.9 * final
meas tran started when bias_current=target rise=1

* Timed from the ramp reaching 98 % of the supply, since a 1.6 V corner reaches 1.6 V only at its end.
* A bias that is already running there has no delay left, so a lead over the supply reads as zero.
let near_top = 0.98 * supply_volts
meas tran near_end when v(vin)=near_top rise=1
let lag_us = 1e6 * (started - near_end)
let start_us = (lag_us + abs(lag_us)) / 2
print lag_us start_us
.endc
.end
