v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1, reference diode: one unit, 8 um by 1 um, from the bias's 1 uA} 60 -10 0 0 0.2 0.2 {}
T {M3, high-speed leg: one unit, a floor of 1 uA, from the sizing run of runs/sizing (seed 2026)} 60 110 0 0 0.2 0.2 {}
T {M4, mode switch: W 10 so its Vds stays under 5 mV} 60 230 0 0 0.2 0.2 {}
T {M2, M5 to M11, low-power leg: eight units in series, one eighth of the diode, 64 um2 for matching} 60 350 0 0 0.2 0.2 {}
T {M12, the diode's grounded dummy beside its drain: source and drain on iref, so it draws no current} 60 1010 0 0 0.2 0.2 {}
C {iopin.sym} -260 -200 0 0 {name=p1 lab=gnd}
C {ipin.sym} -260 -170 0 0 {name=p2 lab=iref}
C {iopin.sym} -260 -140 0 0 {name=p3 lab=tail}
C {ipin.sym} -260 -110 0 0 {name=p4 lab=mode}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=gnd}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=M2
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 330 0 1 {name=l5 lab=tail}
C {lab_pin.sym} -20 360 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 20 360 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 20 390 0 1 {name=l8 lab=low1}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M3
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 90 0 1 {name=l9 lab=tail}
C {lab_pin.sym} -20 120 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 20 120 0 1 {name=l11 lab=gnd}
C {lab_pin.sym} 20 150 0 1 {name=l12 lab=leg}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M4
W=10
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 210 0 1 {name=l13 lab=leg}
C {lab_pin.sym} -20 240 0 0 {name=l14 lab=mode}
C {lab_pin.sym} 20 240 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} 20 270 0 1 {name=l16 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M5
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 410 0 1 {name=l17 lab=low1}
C {lab_pin.sym} -20 440 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 20 440 0 1 {name=l19 lab=gnd}
C {lab_pin.sym} 20 470 0 1 {name=l20 lab=low2}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M6
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 490 0 1 {name=l21 lab=low2}
C {lab_pin.sym} -20 520 0 0 {name=l22 lab=iref}
C {lab_pin.sym} 20 520 0 1 {name=l23 lab=gnd}
C {lab_pin.sym} 20 550 0 1 {name=l24 lab=low3}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M7
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 1 {name=l25 lab=low3}
C {lab_pin.sym} -20 600 0 0 {name=l26 lab=iref}
C {lab_pin.sym} 20 600 0 1 {name=l27 lab=gnd}
C {lab_pin.sym} 20 630 0 1 {name=l28 lab=low4}
C {sky130_fd_pr/nfet_01v8.sym} 0 680 0 0 {name=M8
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 650 0 1 {name=l29 lab=low4}
C {lab_pin.sym} -20 680 0 0 {name=l30 lab=iref}
C {lab_pin.sym} 20 680 0 1 {name=l31 lab=gnd}
C {lab_pin.sym} 20 710 0 1 {name=l32 lab=low5}
C {sky130_fd_pr/nfet_01v8.sym} 0 760 0 0 {name=M9
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 730 0 1 {name=l33 lab=low5}
C {lab_pin.sym} -20 760 0 0 {name=l34 lab=iref}
C {lab_pin.sym} 20 760 0 1 {name=l35 lab=gnd}
C {lab_pin.sym} 20 790 0 1 {name=l36 lab=low6}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=M10
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 810 0 1 {name=l37 lab=low6}
C {lab_pin.sym} -20 840 0 0 {name=l38 lab=iref}
C {lab_pin.sym} 20 840 0 1 {name=l39 lab=gnd}
C {lab_pin.sym} 20 870 0 1 {name=l40 lab=low7}
C {sky130_fd_pr/nfet_01v8.sym} 0 920 0 0 {name=M11
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 890 0 1 {name=l41 lab=low7}
C {lab_pin.sym} -20 920 0 0 {name=l42 lab=iref}
C {lab_pin.sym} 20 920 0 1 {name=l43 lab=gnd}
C {lab_pin.sym} 20 950 0 1 {name=l44 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1020 0 0 {name=M12
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 990 0 1 {name=l45 lab=iref}
C {lab_pin.sym} -20 1020 0 0 {name=l46 lab=gnd}
C {lab_pin.sym} 20 1020 0 1 {name=l47 lab=gnd}
C {lab_pin.sym} 20 1050 0 1 {name=l48 lab=iref}
