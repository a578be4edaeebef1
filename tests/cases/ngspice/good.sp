resistor divider with every figure present
v1 in 0 dc 1.8
r1 in out 1k
r2 out 0 2k
.control
op
let vout = v(out)
let iin = -i(v1)
print vout
print iin
tran 1n 10n
meas tran vmax max v(out)
let end_of_figures = 1
print end_of_figures
.endc
.end
