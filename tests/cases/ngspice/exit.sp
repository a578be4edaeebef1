resistor divider with a missing include
.include missing_models.lib
v1 in 0 dc 1.8
r1 in out 1k
r2 out 0 2k
.control
op
let vout = v(out)
print vout
let end_of_figures = 1
print end_of_figures
.endc
.end
