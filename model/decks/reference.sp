limiter's reference: ilim's rise after en into the current limiter, idle as at the start of a wake-up

* The bias is self-biased, so the transient starts with the supply and en. The limiter's gate is held
* at vin and its output at gnd, where the enable clamp and the empty output leave them as en rises.
vsupply vin 0 pwl(0 0 1u {vdd})
ven en 0 pwl(0 0 2u 0 2.01u {vdd})
venable_bar enb 0 pwl(0 0 1u {vdd} 2u {vdd} 2.01u 0)
voutput vout 0 0
vamplifier iamp 0 0.6
vboost iboost 0 0.6
vcopy icopy 0 0.6
chold hold 0 10f

* ilim flows into the limiter through the bench's own source
xbias vin 0 en enb iamp bias_ilim iboost icopy hold ldo_bias
vreference bias_ilim ilim 0
xlimit vin 0 vin ilim vout ldo_current_limit

.control
save i(vreference) v(en)

* ilim's rise to half and to 90 % of its settled current, each timed from en
tran 5n 20u
meas tran en_rise when v(en)=0.9 rise=1
meas tran settled find i(vreference) at=19u
let half_level = 0.5 * settled
let start_level = 0.9 * settled
meas tran half_up when i(vreference)=half_level rise=last
meas tran start_up when i(vreference)=start_level rise=last
let reference_half = half_up - en_rise
let reference_start = start_up - en_rise
let reference_settled = settled
print reference_settled reference_half reference_start
echo end_of_figures = 1
.endc
.end
