v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference diode: 1 uA from the bias, 1 um fingers throughout so the ratios hold} -60 -150 0 0 0.2 0.2 {}
T {low-power leg: 1/8 of the diode, always on} 140 -150 0 0 0.2 0.2 {}
T {high-speed leg: 215 fingers, 27 times the diode, and L 1 from the sizing run of runs/sizing (seed 2026)} 340 -150 0 0 0.2 0.2 {}
T {switch: W 10 so its Vds stays under 5 mV} 340 130 0 0 0.2 0.2 {}
T {estimated wire loads} -60 230 0 0 0.2 0.2 {}
C {iopin.sym} -260 -200 0 0 {name=p1 lab=gnd}
C {ipin.sym} -260 -170 0 0 {name=p2 lab=iref}
C {iopin.sym} -260 -140 0 0 {name=p3 lab=tail}
C {ipin.sym} -260 -110 0 0 {name=p4 lab=mode}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=8
L=1
nf=8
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
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2
W=1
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
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 220 0 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 220 30 0 1 {name=l8 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3
W=215
L=1
nf=215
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
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 420 0 0 1 {name=l11 lab=gnd}
C {lab_pin.sym} 420 30 0 1 {name=l12 lab=leg}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M4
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
C {lab_pin.sym} 420 70 0 1 {name=l13 lab=leg}
C {lab_pin.sym} 380 100 0 0 {name=l14 lab=mode}
C {lab_pin.sym} 420 100 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} 420 130 0 1 {name=l16 lab=gnd}
C {parax_cap.sym} 0 300 0 0 {name=C1 gnd=gnd value=10f m=1}
C {lab_pin.sym} 0 290 0 0 {name=l17 lab=iref}
C {parax_cap.sym} 60 300 0 0 {name=C2 gnd=gnd value=8f m=1}
C {lab_pin.sym} 60 290 0 0 {name=l18 lab=tail}
C {parax_cap.sym} 120 300 0 0 {name=C3 gnd=gnd value=3f m=1}
C {lab_pin.sym} 120 290 0 0 {name=l19 lab=leg}
C {parax_cap.sym} 180 300 0 0 {name=C4 gnd=gnd value=5f m=1}
C {lab_pin.sym} 180 290 0 0 {name=l20 lab=mode}
