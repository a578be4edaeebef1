diode stack driven by a 1 kV edge in 1 ps
.model diode d is=1e-14
v1 in 0 pulse(0 1000 0 1p 1p 1n 2n)
d1 in out diode
d2 out 0 diode
r1 out 0 1
.options itl4=2 reltol=1e-9
.control
tran 1p 10n
meas tran vmax max v(out)
print vmax
let end_of_figures = 1
print end_of_figures
.endc
.end
