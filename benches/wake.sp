high-speed wake-up from en into 600 ohm

.include spice/ldo.spice

* supply, reference and pins through their source impedance
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vin 0.2
vreference reference 0 0.9
rreference reference vref 10k
ven en_drive 0 pwl(0 0 5u 0 5.01u {vdd})
ren en_drive en 1k
vmode mode_drive 0 {vdd}
rmode mode_drive mode 1k

* 1 nF of mim decoupling and 600 ohm
xcout vout 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=550 m=550
rload vout 0 600

xdut vin 0 vref en mode vout ldo
.csparam supply_volts = {vdd}

.control
save v(vout) v(en) i(vsupply)
tran 5n 40u

* wake time: en at half supply to the output's last entry into a 2 % band around its regulated value
let half_supply = supply_volts / 2
meas tran en_rise when v(en)=half_supply rise=1
meas tran final avg v(vout) from=35u to=40u
let band_low = 0.98 * final
let band_high = 1.02 * final
meas tran entered when v(vout)=band_low rise=last
meas tran peak max v(vout) from=en_rise to=40u
if peak > band_high
  meas tran left_high when v(vout)=band_high fall=last
  let settled = (left_high + entered + abs(left_high - entered)) / 2
else
  let settled = entered
end
let wake_us = 1e6 * (settled - en_rise)

* inrush: peak supply current during the wake-up, load included
meas tran supply_peak min i(vsupply) from=en_rise to=40u
let inrush_ma = -1000 * supply_peak
print final inrush_ma

* An output that never starts settles somewhere too, so a wake time is printed only when the settled
* output regulates within 1.15 to 1.25 V and was reached after en.
if final > 1.15
  if final < 1.25
    if wake_us > 0
      print wake_us
    end
  end
end
.endc
.end
