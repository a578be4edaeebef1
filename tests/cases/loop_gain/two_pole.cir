* two-pole negative-feedback loop broken at fb as in the regulator: the pair's side amplifier_input
* and the divider's side divider, each with its own load
gfirst stage 0 amplifier_input 0 {gm_first}
rstage stage 0 100k
cstage stage 0 10p
gsecond 0 divider stage 0 {gm_second}
rdivider divider 0 10k
cdivider divider 0 {c_divider}
rinput amplifier_input 0 40k
cinput amplifier_input 0 20p
vinject amplifier_input divider dc 0 ac 0
iinject 0 amplifier_input dc 0 ac 0
