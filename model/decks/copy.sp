tail copy: its current into the tail and its level against the pass current, with the gate swept, at 1.2 V out and near gnd

* the bias is self-biased, so a transient that starts with the supply and en sets the reference state
vsupply vin 0 pwl(0 0 1u {vdd})
ven en 0 pwl(0 0 2u 0 2.01u {vdd})
venable_bar enb 0 pwl(0 0 1u {vdd} 2u {vdd} 2.01u 0)
vmode mode 0 {vdd}
vreference vref 0 0.9
vfeedback fb 0 0.9
vgate gate 0 {vdd}
voutput vout 0 1.2
vlimit ilim 0 0.6
vboost iboost 0 0.6
chold hold 0 10f

* The level is held at half the supply, where the boost's inverter turns. The copy flows into the
* amplifier's tail beside the floor, so the tail node sits where it does in the loop.
vlevel level 0 {vdd / 2}
xbias vin 0 en enb iamp ilim iboost icopy hold ldo_bias
xmirror 0 iamp tail mode ldo_mode_mirror
xamp vin 0 vref fb tail gate vout ldo_error_amp
vpass_supply vin pass_supply 0
xpass pass_supply 0 gate vout divider ldo_pass
vcopy_supply vin copy_supply 0
vcopy_output copy_output tail 0
xcopy copy_supply 0 icopy gate vout copy_output level ldo_tail_copy
.csparam supply_volts = {vdd}

.control
save i(vpass_supply) i(vcopy_supply) i(vcopy_output) i(vlevel) v(gate)
tran 5n 20u

* The gate runs from the supply down to gnd, so the pass current runs from its leakage far past the
* clamp, with the output at 1.2 V and then at 0.1 V, near where a wake from gnd releases the boost.
alter vsupply dc = $&supply_volts
alter ven dc = $&supply_volts
alter venable_bar dc = 0
foreach output 1.2 0.1
  alter voutput dc = $output
  op
  dc vgate $&supply_volts 0 -0.005
  let pass_current = i(vpass_supply)
  let copy_current = -i(vcopy_output)
  let level_current = -i(vlevel)
  let copy_supply_current = i(vcopy_supply)
  wrdata copy_curve_$output pass_current copy_current level_current copy_supply_current
end
echo end_of_figures = 1
.endc
.end
