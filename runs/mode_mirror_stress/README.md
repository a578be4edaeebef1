# Mode mirror with the kit's stress parameters

The kit's nfet_01v8 moves its threshold with the distances from each gate to the ends of its
diffusion (sa and sb, and sd between the fingers of one device). The schematic passes sa = sb = 0
and Magic's extraction passes none, so no sign-off run sees them. Each netlist here is the mode
mirror with the distances of one drawing, read from its layout script's geometry (8 um by 1 um
fingers on a 1.29 um pitch, stripes of 0.29 um), or the same devices with sa = sb = sd = 0.

| Netlist | Drawing |
|---|---|
| old_drawn, old_zero | before: the diode one finger alone on its diffusion (sa = sb = 0.29 um), the high-speed leg 27 units in islands of 9, 4, 5 and 9 fingers, the low-power leg eight fingers on one diffusion |
| new_drawn, new_zero | now: every unit, the diode's included, the middle finger of three (sa = sb = 1.58 um), the high-speed leg one unit |

The tail bench ran on each netlist at the three sign-off corners, iref 1 uA:

    signoff sim runs/mode_mirror_stress/stress.toml mode_mirror_tail -D netlist=NETLIST --corner tt,ss_cold,ff_hot --schematic -j 2

Tail current in uA, without stress distances and with the drawn ones:

| Drawing | Mode | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| before | high speed | 24.82, 34.99 (+41.0 %) | 24.20, 36.09 (+49.2 %) | 24.98, 33.66 (+34.7 %) |
| before | low power | 0.1303, 0.1865 (+43.2 %) | 0.1267, 0.1944 (+53.5 %) | 0.1344, 0.1833 (+36.4 %) |
| now | high speed | 1.1176, 1.1170 (-0.05 %) | 1.0872, 1.0865 (-0.06 %) | 1.1394, 1.1387 (-0.06 %) |
| now | low power | 0.12990, 0.12983 (-0.05 %) | 0.12631, 0.12623 (-0.06 %) | 0.13393, 0.13384 (-0.07 %) |

In the old drawing the lone diode's threshold sits above the legs', so both tails rise by 35 to
54 %, and the low-power tail leaves its 0.1 to 0.15 uA at every corner. In the new drawing every
unit sees the same distances, so the threshold moves alike in the diode and the legs and the tails
move by less than 0.1 %.
