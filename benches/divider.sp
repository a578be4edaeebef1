divider current at 1.2 V with the pass device off

vsupply vin 0 {vdd}
vforce vout_force 0 1.2
rsource vout_force vout 10
xpass vin 0 vin vout fb ldo_pass

.control
tran 10n 20u
meas tran idiv avg i(vforce) from=15u to=20u
let idiv_ua = -idiv * 1e6
print idiv_ua
.endc
.end
