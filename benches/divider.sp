divider current at 1.2 V with the pass device off

vsupply vin 0 {vdd}
vforce vout_force 0 1.2
rsource vout_force vout 10
xpass vin 0 vin vout fb ldo_pass

.control
save i(vforce) @m.xpass.xm1.msky130_fd_pr__pfet_01v8[id]
tran 10n 20u
* the pass device's leakage also feeds the divider, so it is added back
let leak = @m.xpass.xm1.msky130_fd_pr__pfet_01v8[id]
meas tran forced avg i(vforce) from=15u to=20u
meas tran pass_leak avg leak from=15u to=20u
let idiv_ua = 1e6 * (abs(pass_leak) - forced)
print idiv_ua
.endc
.end
