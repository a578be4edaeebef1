# Sense ratio under mismatch

The limiter's trip is the sense device's ratio to the pass device times the trip sink, so the ratio's
mismatch sets most of the trip's spread. This run reads the ratio of the pass device (2090 um at
0.25 um, 472 fingers) to sense devices of 16, 8 and 4 of its fingers, with every drain at 1.2 V and
the gate where the pass device carries 3.5 mA, over 20 fixed-seed mismatch samples at each corner:

    signoff sim runs/sense_ratio/ratio.toml sense_ratio --corner tt --samples 20

and the same at ss_cold and ff_hot (schematic devices of the kit, no layout). The mean and the sigma
over the mean were computed from the 20 run logs of each corner.

| Fingers | Ratio | Sigma, tt | Sigma, ss_cold | Sigma, ff_hot |
|---|---|---|---|---|
| 16 (the limiter's sense) | 1/29.5 | 2.36 % | 2.79 % | 2.06 % |
| 8 | 1/59 | 3.09 % | 3.65 % | 2.71 % |
| 4 (the tail copy's sense) | 1/119 | 3.42 % | 4.06 % | 2.98 % |

The trip's own sigma over 20 samples was 2.7 to 3.3 % with the 16-finger sense, so the rest of the
limiter adds about 1.8 %. With 8 fingers the trip's sigma would be about 4.1 % at ss_cold, and with
the tail copy's 4 fingers about 4.4 %, both over the 4 % that the trip window allows. At 2 mA the
16-finger sense carries 68 uA to ground; 8 fingers would save 34 uA, which leaves the ground current
at 2 mA near 89 uA at tt. The limiter keeps its 16 fingers and switches the sense off below about
2.4 mA instead (doc/design_notes.rst, Ground current at full load).
