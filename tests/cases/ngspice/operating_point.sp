current source with no operating point, i = 1 + v^2 into 1 ohm
b1 0 out i=1+v(out)*v(out)
r1 out 0 1
c1 out 0 1p
.control
op
let vout = v(out)
print vout
let end_of_figures = 1
print end_of_figures
.endc
.end
