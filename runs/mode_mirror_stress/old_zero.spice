* mode mirror as drawn before, with no stress distances (sa = sb = sd = 0), as the schematic and the extraction see it
* The diode was one finger alone on its diffusion, 0.29 um of stripe on each side, and the high-speed leg's
* 27 units sat in islands of 9, 4, 5 and 9 fingers, 0.29 um from the island's ends and 0.29 um apart. The
* low-power leg's eight units shared one diffusion, so each finger lies 1.29 um further from one end.
.subckt ldo_mode_mirror gnd iref tail mode

* reference diode
xm1 iref iref gnd gnd sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
+ sa=0 sb=0 sd=0

* high-speed leg in its four islands, and the mode switch
xm3a tail iref leg gnd sky130_fd_pr__nfet_01v8 L=1 W=72 nf=9 ad=11.6 as=11.6 pd=82.9 ps=82.9 nrd=0.004028 nrs=0.004028
+ sa=0 sb=0 sd=0
xm3b tail iref leg gnd sky130_fd_pr__nfet_01v8 L=1 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0.009062 nrs=0.009062
+ sa=0 sb=0 sd=0
xm3c tail iref leg gnd sky130_fd_pr__nfet_01v8 L=1 W=40 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74 nrd=0.00725 nrs=0.00725
+ sa=0 sb=0 sd=0
xm3d tail iref leg gnd sky130_fd_pr__nfet_01v8 L=1 W=72 nf=9 ad=11.6 as=11.6 pd=82.9 ps=82.9 nrd=0.004028 nrs=0.004028
+ sa=0 sb=0 sd=0
xm4 leg mode gnd gnd sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
+ sa=0 sb=0 sd=0

* low-power leg, eight units in series on one diffusion, from tail to gnd
xm2 tail iref low1 gnd sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
+ sa=0 sb=0 sd=0
xm5 low1 iref low2 gnd sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
+ sa=0 sb=0 sd=0
xm6 low2 iref low3 gnd sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
+ sa=0 sb=0 sd=0
xm7 low3 iref low4 gnd sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
+ sa=0 sb=0 sd=0
xm8 low4 iref low5 gnd sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
+ sa=0 sb=0 sd=0
xm9 low5 iref low6 gnd sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
+ sa=0 sb=0 sd=0
xm10 low6 iref low7 gnd sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
+ sa=0 sb=0 sd=0
xm11 low7 iref gnd gnd sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
+ sa=0 sb=0 sd=0
.ends
