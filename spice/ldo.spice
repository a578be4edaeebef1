* dual-mode ldo, top level

.subckt ldo vin gnd vref en mode vout
xregulator vin gnd vref en mode vout fb fb gate tail tail ldo_regulator
.ends

* The feedback net and the tail are each brought out as two ports, and the pass gate as one, so that
* the stability benches can break the loop at fb, read the tail current and probe the gate without a
* copy of this netlist.
.subckt ldo_regulator vin gnd vref en mode vout divider amplifier_input gate amplifier_tail tail

* bias and enable
xbias vin gnd en enb iamp ilim iboost icopy hold ldo_bias
xclamp vin gnd en enb hold gate ldo_enable_clamp

* regulation loop
xmirror gnd iamp tail mode ldo_mode_mirror
xcopy vin gnd icopy gate vout tail level ldo_tail_copy
xamp vin gnd vref amplifier_input amplifier_tail gate vout ldo_error_amp
xpass vin gnd gate vout divider ldo_pass

* wake path and inrush limit
xboost vin gnd enb iboost divider vref gate level ldo_gate_boost
xlimit vin gnd gate ilim vout ldo_current_limit

* estimated wire loads between the blocks
cwire_enb enb gnd 10f
cwire_hold hold gnd 10f
cwire_iamp iamp gnd 15f
cwire_ilim ilim gnd 15f
cwire_iboost iboost gnd 15f
cwire_icopy icopy gnd 15f
cwire_level level gnd 15f
cwire_tail tail gnd 10f
cwire_amplifier_tail amplifier_tail gnd 5f
cwire_gate gate gnd 40f
cwire_divider divider gnd 5f
cwire_amplifier_input amplifier_input gnd 5f
cwire_vout vout gnd 60f

.ends
