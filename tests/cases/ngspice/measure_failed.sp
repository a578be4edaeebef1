resistor divider with a crossing that never happens
v1 in 0 dc 1.8
r1 in out 1k
r2 out 0 2k
.control
tran 1n 10n
meas tran vmax max v(out)
meas tran tcross when v(out)=5
print tcross
let end_of_figures = 1
print end_of_figures
.endc
.end
