v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense} -40 -300 0 0 0.3 0.3 {}
T {M1: four fingers of the pass device, same finger width and length, so N = 118 at 472 fingers} -40 -270 0 0 0.2 0.2 {}
T {M2: common gate at ten times the density of M3, so the sense drain sits within 30 mV of vout} -40 -250 0 0 0.2 0.2 {}
T {M3: diode from vout at 1 uA, own well on vout} -40 -230 0 0 0.2 0.2 {}
T {M2 sits in a well on its source, so its Vsg matches that of M3 without body effect} -40 -210 0 0 0.2 0.2 {}
T {copy mirror} 560 -300 0 0 0.3 0.3 {}
T {M6, M8: 1:1, four 2 um fingers, L 1 um for gds against the tail node} 560 -270 0 0 0.2 0.2 {}
T {M10: a quarter of M8, the level that tells the gate boost the pass device conducts} 560 -250 0 0 0.2 0.2 {}
T {clamp} 1160 -300 0 0 0.3 0.3 {}
T {M4: reference diode of one 2 um finger, fed 1 uA from the bias} 1160 -270 0 0 0.2 0.2 {}
T {M5: one unit, the 1 uA that biases M3} 1160 -250 0 0 0.2 0.2 {}
T {M7, M9: 24 units under each side of the mirror, so the copy stops near 24 uA} 1160 -230 0 0 0.2 0.2 {}
T {M11: 6 units under M10, the same clamp at a quarter} 1160 -210 0 0 0.2 0.2 {}
T {Both sides of the mirror sit on equal clamps, so their drops cancel below the clamp current.} 1160 -190 0 0 0.2 0.2 {}
T {estimated wire loads} 0 630 0 0 0.2 0.2 {}
C {iopin.sym} -260 -200 0 0 {name=p1 lab=vin}
C {iopin.sym} -260 -170 0 0 {name=p2 lab=gnd}
C {ipin.sym} -260 -140 0 0 {name=p3 lab=icopy}
C {ipin.sym} -260 -110 0 0 {name=p4 lab=gate}
C {iopin.sym} -260 -80 0 0 {name=p5 lab=vout}
C {iopin.sym} -260 -50 0 0 {name=p6 lab=tail}
C {iopin.sym} -260 -20 0 0 {name=p7 lab=level}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
W=17.71
L=0.25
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
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vin}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vin}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=sense_drain}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M2
W=20
L=0.5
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
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=sense_drain}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=cascode_gate}
C {lab_pin.sym} 20 200 0 1 {name=l7 lab=sense_drain}
C {lab_pin.sym} 20 230 0 1 {name=l8 lab=copy_in}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M3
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
C {lab_pin.sym} 220 170 0 1 {name=l9 lab=vout}
C {lab_pin.sym} 180 200 0 0 {name=l10 lab=cascode_gate}
C {lab_pin.sym} 220 200 0 1 {name=l11 lab=vout}
C {lab_pin.sym} 220 230 0 1 {name=l12 lab=cascode_gate}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M6
W=8
L=1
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
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=copy_in}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=copy_in}
C {lab_pin.sym} 620 0 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} 620 30 0 1 {name=l16 lab=clamp_in}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M8
W=8
L=1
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
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=copy_in}
C {lab_pin.sym} 820 0 0 1 {name=l19 lab=gnd}
C {lab_pin.sym} 820 30 0 1 {name=l20 lab=clamp_out}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M10
W=2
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
C {lab_pin.sym} 1020 -30 0 1 {name=l21 lab=level}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=copy_in}
C {lab_pin.sym} 1020 0 0 1 {name=l23 lab=gnd}
C {lab_pin.sym} 1020 30 0 1 {name=l24 lab=clamp_level}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4
W=2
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
C {lab_pin.sym} 1220 -30 0 1 {name=l25 lab=icopy}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=icopy}
C {lab_pin.sym} 1220 0 0 1 {name=l27 lab=gnd}
C {lab_pin.sym} 1220 30 0 1 {name=l28 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M5
W=2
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
C {lab_pin.sym} 1420 -30 0 1 {name=l29 lab=cascode_gate}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=icopy}
C {lab_pin.sym} 1420 0 0 1 {name=l31 lab=gnd}
C {lab_pin.sym} 1420 30 0 1 {name=l32 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M7
W=48
L=1
nf=24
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
C {lab_pin.sym} 620 170 0 1 {name=l33 lab=clamp_in}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=icopy}
C {lab_pin.sym} 620 200 0 1 {name=l35 lab=gnd}
C {lab_pin.sym} 620 230 0 1 {name=l36 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M9
W=48
L=1
nf=24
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
C {lab_pin.sym} 820 170 0 1 {name=l37 lab=clamp_out}
C {lab_pin.sym} 780 200 0 0 {name=l38 lab=icopy}
C {lab_pin.sym} 820 200 0 1 {name=l39 lab=gnd}
C {lab_pin.sym} 820 230 0 1 {name=l40 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M11
W=12
L=1
nf=6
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
C {lab_pin.sym} 1020 170 0 1 {name=l41 lab=clamp_level}
C {lab_pin.sym} 980 200 0 0 {name=l42 lab=icopy}
C {lab_pin.sym} 1020 200 0 1 {name=l43 lab=gnd}
C {lab_pin.sym} 1020 230 0 1 {name=l44 lab=gnd}
C {parax_cap.sym} 0 710 0 0 {name=C1 gnd=gnd value=5f m=1}
C {lab_pin.sym} 0 700 0 0 {name=l45 lab=sense_drain}
C {parax_cap.sym} 60 710 0 0 {name=C2 gnd=gnd value=5f m=1}
C {lab_pin.sym} 60 700 0 0 {name=l46 lab=copy_in}
C {parax_cap.sym} 120 710 0 0 {name=C3 gnd=gnd value=3f m=1}
C {lab_pin.sym} 120 700 0 0 {name=l47 lab=cascode_gate}
C {parax_cap.sym} 180 710 0 0 {name=C4 gnd=gnd value=3f m=1}
C {lab_pin.sym} 180 700 0 0 {name=l48 lab=icopy}
C {parax_cap.sym} 240 710 0 0 {name=C5 gnd=gnd value=3f m=1}
C {lab_pin.sym} 240 700 0 0 {name=l49 lab=clamp_in}
C {parax_cap.sym} 300 710 0 0 {name=C6 gnd=gnd value=3f m=1}
C {lab_pin.sym} 300 700 0 0 {name=l50 lab=clamp_out}
C {parax_cap.sym} 360 710 0 0 {name=C7 gnd=gnd value=2f m=1}
C {lab_pin.sym} 360 700 0 0 {name=l51 lab=clamp_level}
C {parax_cap.sym} 420 710 0 0 {name=C8 gnd=gnd value=5f m=1}
C {lab_pin.sym} 420 700 0 0 {name=l52 lab=level}
