pass device current against gate drive, its gate capacitances at the middle load and against gate drive, and the divider with its capacitances

* the gate is swept from gnd to the supply while the output is held
vsupply vin 0 {vdd}
vgate gate 0 {vdd}
voutput vout 0 1.2
xpass vin 0 gate vout fb ldo_pass
.csparam supply_volts = {vdd}
.csparam divider_frequency = {divider_frequency}

.control
save v(gate) i(vsupply) i(vgate) i(voutput) v(fb)

* current against gate drive at three output voltages, for the fit and its slope in drain voltage
foreach output 1.1 1.2 1.3
  alter voutput dc = $output
  dc vgate 0 $&supply_volts 0.005
  let pass_current = -i(vsupply)
  wrdata pass_curve_$output v(gate) pass_current
end

* gate capacitances at the gate drive of 1.25 mA with the output at 1.2 V
alter voutput dc = 1.2
dc vgate 0 $&supply_volts 0.005
let pass_current = -i(vsupply)
meas dc gate_at_mid_load find v(gate) when pass_current=1.25m cross=1
alter vgate dc = $&gate_at_mid_load
alter vgate ac = 1
ac lin 1 100k 100k
let omega = 2 * pi * 100k
let gate_total_cap = imag(-i(vgate)) / omega
let gate_drain_cap = imag(i(voutput)) / omega
print gate_total_cap gate_drain_cap

* The gate's capacitance against gate drive from the device off to past the middle load, into a
* table in the constant plot: the wake-up slews the gate from vin while the channel is not yet there.
setplot const
compose capacitance_drive start=0 stop=1.2 step=0.05
let capacitance_total = 0 * capacitance_drive
let point = 0
while point < length(capacitance_drive)
  let gate_at = supply_volts - capacitance_drive[point]
  alter vgate dc = $&gate_at
  ac lin 1 100k 100k
  let capacitance_total[point] = imag(-i(vgate)) / (2 * pi * 100k)
  let point = point + 1
end
setplot new
let drive = capacitance_drive
let total = capacitance_total
setscale drive
wrdata pass_gate_capacitance total

* divider with the pass device off and no drain voltage across it
alter vgate ac = 0
alter vsupply dc = 1.2
alter vgate dc = 1.2
op
let divider_current = -i(voutput)
let divider_ratio = v(fb) / 1.2
print divider_current divider_ratio

* fb's response to vout, which gives the capacitance across the upper unit and that at fb
alter voutput ac = 1
ac lin 1 $&divider_frequency $&divider_frequency
let feedback_real = real(v(fb))
let feedback_imag = imag(v(fb))
print feedback_real feedback_imag
echo end_of_figures = 1
.endc
.end
