v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense: two 10 um fingers of the pass device, N 110} -40 -300 0 0 0.2 0.2 {}
T {cascode: 36 fingers of M3, so the sense drain sits at vout at the trip; own well for the lowest Vsg} -40 -280 0 0 0.2 0.2 {}
T {diode from vout: 1 uA copy of ilim, own well on vout} -40 -260 0 0 0.2 0.2 {}
T {reference diode: W L 4 um2 for matching} 360 -300 0 0 0.2 0.2 {}
T {trip sink: 36 units of M4, 36 uA at a pass current of 4 mA} 360 -280 0 0 0.2 0.2 {}
T {cascode bias sink: one unit of M4} 360 -260 0 0 0.2 0.2 {}
T {excess diode and its copy: current gain 4} 760 -300 0 0 0.2 0.2 {}
T {pull-up mirror: gain 4, so 25 uA at 1.6 uA of excess} 760 -280 0 0 0.2 0.2 {}
T {estimated wire loads} 0 330 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vin}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=gnd}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=gate}
C {ipin.sym} -200 -110 0 0 {name=p4 lab=ilim}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=vout}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=M1
W=19
L=0.25
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -190 0 1 {name=l1 lab=vin}
C {lab_pin.sym} 20 -160 0 1 {name=l2 lab=vin}
C {lab_pin.sym} -20 -160 0 0 {name=l3 lab=gate}
C {lab_pin.sym} 20 -130 0 1 {name=l4 lab=drain}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=M2
W=36
L=0.15
nf=36
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -70 0 1 {name=l5 lab=drain}
C {lab_pin.sym} 20 -40 0 1 {name=l6 lab=drain}
C {lab_pin.sym} -20 -40 0 0 {name=l7 lab=cascode_gate}
C {lab_pin.sym} 20 -10 0 1 {name=l8 lab=compare}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=M3
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 50 0 1 {name=l9 lab=vout}
C {lab_pin.sym} 20 80 0 1 {name=l10 lab=vout}
C {lab_pin.sym} -20 80 0 0 {name=l11 lab=cascode_gate}
C {lab_pin.sym} 20 110 0 1 {name=l12 lab=cascode_gate}
C {sky130_fd_pr/nfet_01v8.sym} 400 -160 0 0 {name=M4
W=1
L=4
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
C {lab_pin.sym} 420 -190 0 1 {name=l13 lab=ilim}
C {lab_pin.sym} 380 -160 0 0 {name=l14 lab=ilim}
C {lab_pin.sym} 420 -160 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} 420 -130 0 1 {name=l16 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -40 0 0 {name=M5
W=36
L=4
nf=36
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
C {lab_pin.sym} 420 -70 0 1 {name=l17 lab=compare}
C {lab_pin.sym} 380 -40 0 0 {name=l18 lab=ilim}
C {lab_pin.sym} 420 -40 0 1 {name=l19 lab=gnd}
C {lab_pin.sym} 420 -10 0 1 {name=l20 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 400 80 0 0 {name=M6
W=1
L=4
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
C {lab_pin.sym} 420 50 0 1 {name=l21 lab=cascode_gate}
C {lab_pin.sym} 380 80 0 0 {name=l22 lab=ilim}
C {lab_pin.sym} 420 80 0 1 {name=l23 lab=gnd}
C {lab_pin.sym} 420 110 0 1 {name=l24 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -160 0 0 {name=M7
W=1
L=0.5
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
C {lab_pin.sym} 820 -190 0 1 {name=l25 lab=compare}
C {lab_pin.sym} 780 -160 0 0 {name=l26 lab=compare}
C {lab_pin.sym} 820 -160 0 1 {name=l27 lab=gnd}
C {lab_pin.sym} 820 -130 0 1 {name=l28 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -40 0 0 {name=M8
W=4
L=0.5
nf=4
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
C {lab_pin.sym} 820 -70 0 1 {name=l29 lab=pull_gate}
C {lab_pin.sym} 780 -40 0 0 {name=l30 lab=compare}
C {lab_pin.sym} 820 -40 0 1 {name=l31 lab=gnd}
C {lab_pin.sym} 820 -10 0 1 {name=l32 lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 800 80 0 0 {name=M9
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 50 0 1 {name=l33 lab=vin}
C {lab_pin.sym} 820 80 0 1 {name=l34 lab=vin}
C {lab_pin.sym} 780 80 0 0 {name=l35 lab=pull_gate}
C {lab_pin.sym} 820 110 0 1 {name=l36 lab=pull_gate}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M10
W=8
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 170 0 1 {name=l37 lab=vin}
C {lab_pin.sym} 820 200 0 1 {name=l38 lab=vin}
C {lab_pin.sym} 780 200 0 0 {name=l39 lab=pull_gate}
C {lab_pin.sym} 820 230 0 1 {name=l40 lab=gate}
C {parax_cap.sym} 0 400 0 0 {name=C1 gnd=gnd value=10f m=1}
C {lab_pin.sym} 0 390 0 0 {name=l41 lab=vin}
C {parax_cap.sym} 60 400 0 0 {name=C2 gnd=gnd value=10f m=1}
C {lab_pin.sym} 60 390 0 0 {name=l42 lab=gate}
C {parax_cap.sym} 120 400 0 0 {name=C3 gnd=gnd value=10f m=1}
C {lab_pin.sym} 120 390 0 0 {name=l43 lab=vout}
C {parax_cap.sym} 180 400 0 0 {name=C4 gnd=gnd value=6f m=1}
C {lab_pin.sym} 180 390 0 0 {name=l44 lab=ilim}
C {parax_cap.sym} 240 400 0 0 {name=C5 gnd=gnd value=4f m=1}
C {lab_pin.sym} 240 390 0 0 {name=l45 lab=drain}
C {parax_cap.sym} 300 400 0 0 {name=C6 gnd=gnd value=6f m=1}
C {lab_pin.sym} 300 390 0 0 {name=l46 lab=compare}
C {parax_cap.sym} 360 400 0 0 {name=C7 gnd=gnd value=4f m=1}
C {lab_pin.sym} 360 390 0 0 {name=l47 lab=cascode_gate}
C {parax_cap.sym} 420 400 0 0 {name=C8 gnd=gnd value=4f m=1}
C {lab_pin.sym} 420 390 0 0 {name=l48 lab=pull_gate}
