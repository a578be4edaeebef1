two short wake and sleep cycles of a 0.5 us RC, written as the duty deck writes its vectors

* 1 mA drawn while en is high and 1 uA always
vsupply supply 0 1.8
rsupply supply vin 0.2
rleak vin 0 1.8meg
bdraw vin 0 i = 1m * v(en) / 1.8

* en high for 20 us of every 40 us; the output settles at 1.21 V with a 0.5 us time constant
ven en 0 pulse(0 1.8 5u 10n 10n 19.99u 40u)
eawake drive 0 en 0 0.672222222
rcharge drive vout 500
cout vout 0 1n

.control
save v(en) v(vout) i(vsupply)
tran 0.1u 83u
set filetype=binary
write duty.raw v(en) v(vout) i(vsupply)
let points = length(time)
print points
.endc
.end
