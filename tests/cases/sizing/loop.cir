* supply and pins, named as the sizing deck names them, so that its wake-up and PSRR lines run unchanged
vsupply supply 0 dc {vdd} ac 0
rsupply supply vin 0.2
ven en_drive 0 dc {vdd}
ren en_drive en 1k
vmode mode 0 dc {vdd}
vload load_setting 0 dc 0
rresistive vout held 1e12
vheld held 0 dc 0

* the value that the loop regulates to, from en or with the supply's ramp
btarget target 0 v = {target} * ({en_gated} * v(en) + (1 - {en_gated}) * v(supply)) / {vdd}

* error integrator
gerror 0 integrator target vout {g_error}
cintegrator integrator 0 {c_integrator}
rintegrator integrator 0 1e12

* pass transconductance from vin, its coupling to vin, and the output
gpass vin vout integrator 0 {g_pass}
rcouple vin vout {r_couple}
cout vout 0 {c_out}
rdamping vout 0 {r_damping}
