sense ratio against the pass device: 16, 8 and 4 fingers at the pass device's gate and drain voltage, read at 3.5 mA

vsupply vin 0 {vdd}
vgate gate 0 {vdd - 0.95}
vp p 0 1.2
v16 s16 0 1.2
v8 s8 0 1.2
v4 s4 0 1.2
xpass p gate vin vin sky130_fd_pr__pfet_01v8 l=0.25 w=2090 nf=472
xsense16 s16 gate vin vin sky130_fd_pr__pfet_01v8 l=0.25 w=70.85 nf=16
xsense8 s8 gate vin vin sky130_fd_pr__pfet_01v8 l=0.25 w=35.42 nf=8
xsense4 s4 gate vin vin sky130_fd_pr__pfet_01v8 l=0.25 w=17.71 nf=4
.control
let start = 0.2
let stop = 1.4
dc vgate $&start $&stop 0.002
let ipass = i(vp)
let r16 = i(vp)/i(v16)
let r8 = i(vp)/i(v8)
let r4 = i(vp)/i(v4)
meas dc vg_at when ipass=3.5m fall=1
meas dc ratio16 find r16 when ipass=3.5m fall=1
meas dc ratio8 find r8 when ipass=3.5m fall=1
meas dc ratio4 find r4 when ipass=3.5m fall=1
print ratio16 ratio8 ratio4
.endc
.end
