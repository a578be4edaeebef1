# Model characterisation cases

Each folder holds what one block deck of model/decks leaves behind: its wrdata files and its log, as
`sizing.ngspice.run` would return it. They are written by `python3 generate.py` from the known
parameters at its top, not simulated, so each test can check the fit against them. The tests copy a
folder into the bench's run folder in place of ngspice, and remove, rename or garble one file or
figure for each failing case. pairs_good.txt, pairs_cut.txt and pairs_garbled.txt are typed wrdata
files for the reader alone, and load_step_no_undershoot.log a load step log without its figure.

| Folder | Deck | Known answers |
|---|---|---|
| pass | pass.sp | k 10, threshold 1.1 V, slope 2.5, drain lowering 0.13 at 27 C and 1.8 V; gate source 1.7 pF, gate drain 0.5 pF; divider 160 kOhm (7.5 uA at 1.2 V), ratio 0.75, 0.4 pF across its upper unit and 10 fF at fb; gate drives of 0.711 V at 1.25 mA and 0.604 V at 0.25 mA |
| copy | copy.sp | the pass device above at 1 / 100, its drain held at 0.9 V or more, clamped at 22 uA with sharpness 5; level 0.27 and sense branch 1.03 of the copy; curves at 1.2 and 0.1 V out |
| amplifier | amplifier.sp | floors 3 and 0.13 uA; pair slope 1.3 and specific current 20 uA; output resistance 450 kOhm and mirror pole 13.5 MHz at the 15.36 uA tail of the high-speed middle point, exponents 0.95 and 0.8; offsets 2.2 and -1.5 mV at the middle points and 1 mV elsewhere; bias 0.26 us, hold 0.118 us and tail 0.33 us after en; input capacitance 0.38 pF |
| boost | boost.sp | 22.09 uA sink, fb threshold 0.786 V (114 mV below vref) with a width of 0.3 mV, release at a level current of 0.98 uA; the boost at half its current 0.28 us after en, and released 14.8 ns after a step to twice the release |
| limit | limit.sp | 4.5 mA into 150 ohm with the output settled |
