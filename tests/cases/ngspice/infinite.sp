resistor divider with an overflowing figure
v1 in 0 dc 1.8
r1 in out 1k
r2 out 0 2k
.control
op
let vout = exp(1000 * v(out))
print vout
let end_of_figures = 1
print end_of_figures
.endc
.end
