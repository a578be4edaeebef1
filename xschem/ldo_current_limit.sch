v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense: M1, N_lim 29.5: W = W_pass / N_lim, L = L_pass, 16 fingers as wide as the pass device's} -40 -360 0 0 0.2 0.2 {}
T {cascode: M2 is 130 units of M3, so the sense drain sits at vout at the trip} -40 -340 0 0 0.2 0.2 {}
T {M2, M3: own wells on their sources, for the headroom of M6 at ss, -40 C and 1.6 V} -40 -320 0 0 0.2 0.2 {}
T {M3: one unit from vout, at the current of M6} -40 -300 0 0 0.2 0.2 {}
T {reference: M4 and M11 to M17, eight units of M5 in series on R1} 360 -360 0 0 0.2 0.2 {}
T {trip sink: M5, 130 units on R2, 130 units of R3 in parallel} 360 -340 0 0 0.2 0.2 {}
T {The stack runs eight times denser than M5, so R2 holds ilim R1 plus a PTAT dVgs that} 360 -320 0 0 0.2 0.2 {}
T {balances the CTAT part of ilim over temperature.} 360 -305 0 0 0.2 0.2 {}
T {trip: N_lim x 130 x ilim, about 3.9 mA at ilim 1.05 uA} 360 -285 0 0 0.2 0.2 {}
T {M6 on R3: one unit of M5 and of R2, biases M3} 360 -265 0 0 0.2 0.2 {}
T {excess diode and its copy: gain 1} 760 -360 0 0 0.2 0.2 {}
T {pull-up mirror: gain 4, 1 uA at 0.25 uA of excess} 760 -340 0 0 0.2 0.2 {}
T {estimated wire loads} 0 530 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vin}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=gnd}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=gate}
C {ipin.sym} -200 -110 0 0 {name=p4 lab=ilim}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=vout}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=M1
W=70.85
L=0.25
nf=16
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
W=4
L=1
nf=1
mult=130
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
W=4
L=1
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -190 0 1 {name=l13 lab=ilim}
C {lab_pin.sym} 420 -160 0 1 {name=l14 lab=gnd}
C {lab_pin.sym} 380 -160 0 0 {name=l15 lab=ilim}
C {lab_pin.sym} 420 -130 0 1 {name=l16 lab=stack1}
C {sky130_fd_pr/nfet_01v8.sym} 400 -40 0 0 {name=M11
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -70 0 1 {name=l17 lab=stack1}
C {lab_pin.sym} 420 -40 0 1 {name=l18 lab=gnd}
C {lab_pin.sym} 380 -40 0 0 {name=l19 lab=ilim}
C {lab_pin.sym} 420 -10 0 1 {name=l20 lab=stack2}
C {sky130_fd_pr/nfet_01v8.sym} 400 80 0 0 {name=M12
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 50 0 1 {name=l21 lab=stack2}
C {lab_pin.sym} 420 80 0 1 {name=l22 lab=gnd}
C {lab_pin.sym} 380 80 0 0 {name=l23 lab=ilim}
C {lab_pin.sym} 420 110 0 1 {name=l24 lab=stack3}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M13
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 1 {name=l25 lab=stack3}
C {lab_pin.sym} 420 200 0 1 {name=l26 lab=gnd}
C {lab_pin.sym} 380 200 0 0 {name=l27 lab=ilim}
C {lab_pin.sym} 420 230 0 1 {name=l28 lab=stack4}
C {sky130_fd_pr/nfet_01v8.sym} 600 -160 0 0 {name=M14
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -190 0 1 {name=l29 lab=stack4}
C {lab_pin.sym} 620 -160 0 1 {name=l30 lab=gnd}
C {lab_pin.sym} 580 -160 0 0 {name=l31 lab=ilim}
C {lab_pin.sym} 620 -130 0 1 {name=l32 lab=stack5}
C {sky130_fd_pr/nfet_01v8.sym} 600 -40 0 0 {name=M15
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -70 0 1 {name=l33 lab=stack5}
C {lab_pin.sym} 620 -40 0 1 {name=l34 lab=gnd}
C {lab_pin.sym} 580 -40 0 0 {name=l35 lab=ilim}
C {lab_pin.sym} 620 -10 0 1 {name=l36 lab=stack6}
C {sky130_fd_pr/nfet_01v8.sym} 600 80 0 0 {name=M16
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 50 0 1 {name=l37 lab=stack6}
C {lab_pin.sym} 620 80 0 1 {name=l38 lab=gnd}
C {lab_pin.sym} 580 80 0 0 {name=l39 lab=ilim}
C {lab_pin.sym} 620 110 0 1 {name=l40 lab=stack7}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M17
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 1 {name=l41 lab=stack7}
C {lab_pin.sym} 620 200 0 1 {name=l42 lab=gnd}
C {lab_pin.sym} 580 200 0 0 {name=l43 lab=ilim}
C {lab_pin.sym} 620 230 0 1 {name=l44 lab=reference_source}
C {sky130_fd_pr/res_high_po.sym} 400 360 0 0 {name=R1
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 330 0 0 {name=l45 lab=reference_source}
C {lab_pin.sym} 380 360 0 0 {name=l46 lab=gnd}
C {lab_pin.sym} 400 390 0 0 {name=l47 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -160 0 0 {name=M5
W=2
L=0.5
nf=1
mult=130
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -190 0 1 {name=l48 lab=compare}
C {lab_pin.sym} 1020 -160 0 1 {name=l49 lab=gnd}
C {lab_pin.sym} 980 -160 0 0 {name=l50 lab=ilim}
C {lab_pin.sym} 1020 -130 0 1 {name=l51 lab=trip_source}
C {sky130_fd_pr/res_high_po.sym} 1000 -40 0 0 {name=R2
W=0.35
L=174.6
model=res_high_po
spiceprefix=X
mult=130}
C {lab_pin.sym} 1000 -70 0 0 {name=l52 lab=trip_source}
C {lab_pin.sym} 980 -40 0 0 {name=l53 lab=gnd}
C {lab_pin.sym} 1000 -10 0 0 {name=l54 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 80 0 0 {name=M6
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 50 0 1 {name=l55 lab=cascode_gate}
C {lab_pin.sym} 1020 80 0 1 {name=l56 lab=gnd}
C {lab_pin.sym} 980 80 0 0 {name=l57 lab=ilim}
C {lab_pin.sym} 1020 110 0 1 {name=l58 lab=bias_source}
C {sky130_fd_pr/res_high_po.sym} 1000 200 0 0 {name=R3
W=0.35
L=174.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 170 0 0 {name=l59 lab=bias_source}
C {lab_pin.sym} 980 200 0 0 {name=l60 lab=gnd}
C {lab_pin.sym} 1000 230 0 0 {name=l61 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -160 0 0 {name=M7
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
C {lab_pin.sym} 1420 -190 0 1 {name=l62 lab=compare}
C {lab_pin.sym} 1420 -160 0 1 {name=l63 lab=gnd}
C {lab_pin.sym} 1380 -160 0 0 {name=l64 lab=compare}
C {lab_pin.sym} 1420 -130 0 1 {name=l65 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -40 0 0 {name=M8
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
C {lab_pin.sym} 1420 -70 0 1 {name=l66 lab=pull_gate}
C {lab_pin.sym} 1420 -40 0 1 {name=l67 lab=gnd}
C {lab_pin.sym} 1380 -40 0 0 {name=l68 lab=compare}
C {lab_pin.sym} 1420 -10 0 1 {name=l69 lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 80 0 0 {name=M9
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
C {lab_pin.sym} 1420 50 0 1 {name=l70 lab=vin}
C {lab_pin.sym} 1420 80 0 1 {name=l71 lab=vin}
C {lab_pin.sym} 1380 80 0 0 {name=l72 lab=pull_gate}
C {lab_pin.sym} 1420 110 0 1 {name=l73 lab=pull_gate}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=M10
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
C {lab_pin.sym} 1420 170 0 1 {name=l74 lab=vin}
C {lab_pin.sym} 1420 200 0 1 {name=l75 lab=vin}
C {lab_pin.sym} 1380 200 0 0 {name=l76 lab=pull_gate}
C {lab_pin.sym} 1420 230 0 1 {name=l77 lab=gate}
C {parax_cap.sym} 0 600 0 0 {name=C1 gnd=gnd value=10f m=1}
C {lab_pin.sym} 0 590 0 0 {name=l78 lab=vin}
C {parax_cap.sym} 60 600 0 0 {name=C2 gnd=gnd value=10f m=1}
C {lab_pin.sym} 60 590 0 0 {name=l79 lab=gate}
C {parax_cap.sym} 120 600 0 0 {name=C3 gnd=gnd value=10f m=1}
C {lab_pin.sym} 120 590 0 0 {name=l80 lab=vout}
C {parax_cap.sym} 180 600 0 0 {name=C4 gnd=gnd value=10f m=1}
C {lab_pin.sym} 180 590 0 0 {name=l81 lab=ilim}
C {parax_cap.sym} 240 600 0 0 {name=C5 gnd=gnd value=10f m=1}
C {lab_pin.sym} 240 590 0 0 {name=l82 lab=drain}
C {parax_cap.sym} 300 600 0 0 {name=C6 gnd=gnd value=8f m=1}
C {lab_pin.sym} 300 590 0 0 {name=l83 lab=compare}
C {parax_cap.sym} 360 600 0 0 {name=C7 gnd=gnd value=6f m=1}
C {lab_pin.sym} 360 590 0 0 {name=l84 lab=cascode_gate}
C {parax_cap.sym} 420 600 0 0 {name=C8 gnd=gnd value=4f m=1}
C {lab_pin.sym} 420 590 0 0 {name=l85 lab=pull_gate}
C {parax_cap.sym} 480 600 0 0 {name=C9 gnd=gnd value=3f m=1}
C {lab_pin.sym} 480 590 0 0 {name=l86 lab=reference_source}
C {parax_cap.sym} 540 600 0 0 {name=C10 gnd=gnd value=8f m=1}
C {lab_pin.sym} 540 590 0 0 {name=l87 lab=trip_source}
C {parax_cap.sym} 600 600 0 0 {name=C11 gnd=gnd value=3f m=1}
C {lab_pin.sym} 600 590 0 0 {name=l88 lab=bias_source}
