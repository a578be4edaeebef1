* mode mirror as drawn now, each finger with its distances to the ends of its diffusion in um
* Every unit is the middle finger of three on a diffusion of its own: 0.29 um of stripe, a 1 um dummy gate and
* 0.29 um of stripe on each side. The high-speed leg's units are separate devices, since they share no diffusion.
.subckt ldo_mode_mirror gnd iref tail mode

* reference diode, and its grounded dummy beside the drain
xm1 iref iref gnd gnd sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
+ sa=1.58 sb=1.58 sd=0
xm12 iref gnd iref gnd sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
+ sa=2.87 sb=0.29 sd=0

* high-speed leg, one unit, and the mode switch: two 0.15 um fingers 0.31 um from the ends and 0.33 um apart
xm3a tail iref leg gnd sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
+ sa=1.58 sb=1.58 sd=0
xm4 leg mode gnd gnd sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
+ sa=0.31 sb=0.31 sd=0.33

* low-power leg, eight units in series
xm2 tail iref low1 gnd sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
+ sa=1.58 sb=1.58 sd=0
xm5 low1 iref low2 gnd sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
+ sa=1.58 sb=1.58 sd=0
xm6 low2 iref low3 gnd sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
+ sa=1.58 sb=1.58 sd=0
xm7 low3 iref low4 gnd sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
+ sa=1.58 sb=1.58 sd=0
xm8 low4 iref low5 gnd sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
+ sa=1.58 sb=1.58 sd=0
xm9 low5 iref low6 gnd sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
+ sa=1.58 sb=1.58 sd=0
xm10 low6 iref low7 gnd sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
+ sa=1.58 sb=1.58 sd=0
xm11 low7 iref gnd gnd sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
+ sa=1.58 sb=1.58 sd=0
.ends
