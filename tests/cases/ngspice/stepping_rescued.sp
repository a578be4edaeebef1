floating capacitor node, rescued by the transient operating point
v1 in 0 dc 12
r1 in base 36k
r2 base 0 7.5k
c1 out base 3u
i1 0 out dc 1m
.control
op
let vbase = v(base)
print vbase
let end_of_figures = 1
print end_of_figures
.endc
.end
