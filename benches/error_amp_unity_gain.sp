Error amplifier's unity-gain frequency into the pass device, high-speed tail at 2 mA

* supply, reference and bias: ramps for the reference transient, then dc values set by alter for the ac run
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vin 0.2
vreference reference 0 0.9
rreference reference vref 10k
ireference vin iref pwl(0 0 1u 1u)
icopy vin copy_in pwl(0 0 1u 17u)

* tail at 2 mA: the floor from the mode mirror's high-speed devices, a diode of one 8 um unit and one unit,
* and the copy of the pass current at 1/118 from a 1:1 NMOS mirror like the tail copy's
xdiode iref iref 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xfloor tail iref 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xcopy_diode copy_in copy_in 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xcopy tail copy_in 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

* pass device, 1 nF of mim decoupling, and 2 mA that fades out below 50 mV
xpass vout gate vin vin sky130_fd_pr__pfet_01v8 L=0.25 W=2090 nf=472 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xcout vout 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=550 m=550
bload vout 0 i = 2m * tanh(v(vout) / 0.02)

* divider at the regulator's ratio; the inductor closes the loop at dc, the capacitor injects the probe at fb
rtop vout divider 40k
rbottom divider 0 120k
lbreak divider fb 1e9
cinject fb probe 1
vprobe probe 0 dc 0 ac 1

xdut vin 0 vref fb tail gate vout ldo_error_amp
.csparam supply_volts = {vdd}

.control
save v(vout) v(divider) v(fb) v(gate)

* output of a transient that starts with the supply and the tail, loop closed
alter lbreak = 1n
alter cinject = 1f
tran 20n 30u
meas tran vout_settled avg v(vout) from=25u to=30u
set vout_settled = "$&vout_settled"

* operating point of the ac run, which must match it
alter vsupply dc = $&supply_volts
alter ireference dc = 1u
alter icopy dc = 17u
alter lbreak = 1e9
alter cinject = 1
op
let vout_op = v(vout)
let vout_op_error = abs(vout_op - $vout_settled)
set vout_op = "$&vout_op"
set vout_op_error = "$&vout_op_error"
echo settled output $vout_settled V, operating point $vout_op V

* loop gain with the divider's ratio, read where it falls through unity
ac dec 40 1k 100meg
let gain_db = db(-v(divider) / v(fb))
let fu = 0
meas ac fu when gain_db=0 fall=last
meas ac gain_low_db find gain_db at=1k

* a figure only from a regulated operating point that matches the transient and a crossing that was found
if $vout_op_error < 0.005 & abs($vout_op - 1.2) < 0.05 & fu > 0 & gain_low_db > 20
  let fu_mhz = fu / 1e6
  print fu_mhz
else
  echo no unity-gain frequency: operating point, settled output or crossing not found
end
.endc
.end
