duty record: the sequencer's wake and sleep cycles, with the fitted model or the transistors in xdut

* supply, reference and pins through their source impedance
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vin 0.2
vreference reference 0 0.9
rreference reference vref 10k
ven en_drive 0 pulse(0 {vdd} {first_wake} 10n 10n {on_time - 10n} {period})
ren en_drive en 1k
vmode mode_drive 0 pulse({vdd * mode_asleep} {vdd} {first_wake - mode_lead} 10n 10n {mode_lead + mode_fall - 10n} {period})
rmode mode_drive mode 1k

* 1 nF of mim decoupling
xcout vout 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=550 m=550

* The wake load is set 2 us before en rises and steps to the working load with 1 us edges.
* The current load fades out below 50 mV, as a real load does, so the sleeping output cannot be pulled below ground.
vselect select 0 pulse(0 {resistor_awake} {first_wake - load_lead} 1u 1u {load_lead + load_step - 1u} {period})
vcurrent current 0 pulse({current_after} {current_before} {first_wake - load_lead} 1u 1u {load_lead + load_step - 1u} {period})
bload vout 0 i = v(vout) / 600 * v(select) + v(current) * tanh(v(vout) / 0.02)

xdut vin 0 vref en mode vout ldo
.csparam supply_volts = {vdd}
.csparam record_step = {record_step}
.csparam record_stop = {first_wake - load_lead + cycles * period}

.control
save v(en) v(vout) i(vsupply)
tran $&record_step $&record_stop
set filetype=binary
write duty.raw v(en) v(vout) i(vsupply)
print supply_volts
let points = length(time)
print points
echo end_of_figures = 1
.endc
.end
