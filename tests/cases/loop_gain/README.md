# Loop-gain cases

two_pole.cir is a loop of two transconductance stages whose loop gain is known in closed form: T = gm_first Zstage gm_second Zdivider, where Zstage is 100 kOhm with 10 pF and Zdivider is 10 kOhm, 40 kOhm, c_divider and 20 pF in parallel, since the injection source joins the divider's and the pair's loads. tests/test_loop_gain.py runs it with the loop-gain lines of benches/stability.sp and of the sizing deck.
