# Limiter cases

`python3 generate_limiter.py` writes what the reference deck and the limit deck's table of held
outputs leave behind, from the known parameters at its top, not simulated. The tests copy them in
place of ngspice, as with the other cases, and remove or garble a figure
or a line for each failing case.

| File | Deck | Known answers |
|---|---|---|
| reference/reference.log | reference.sp | ilim settles at 1.05 uA and rises by a lag of 0.2 us that starts 1.5 us after en: half at 1.6386 us, 90 % at 1.9605 us |
| limit/limit_foldback | limit.sp | 0.675 V at 150 ohm (limit.log's 4.5 mA), and the other loads on a held current that falls by 20 % of the 150 ohm current per volt as the output falls, with the 160 kOhm divider of the pass case: 1.2546 V at 250 ohm, 0.3132 V at 75 ohm, 0.0996 V at 25 ohm |
