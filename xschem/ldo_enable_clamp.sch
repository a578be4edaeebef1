v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inverter: enb edge of a few ns, L 0.3 for leakage} -40 -120 0 0 0.2 0.2 {}
T {en clamp: 26 pF of gate to vin within 1 us; L 0.35 leaks pA into a 0.1 uA tail} 160 -140 0 0 0.2 0.2 {}
T {hold clamp: L 0.25 for a low threshold, so the gate follows a 1 us supply ramp} 360 -120 0 0 0.2 0.2 {}
T {estimated wire loads} 0 180 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vin}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=gnd}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=en}
C {opin.sym} -200 -110 0 0 {name=p4 lab=enb}
C {ipin.sym} -200 -80 0 0 {name=p5 lab=hold}
C {iopin.sym} -200 -50 0 0 {name=p6 lab=gate}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=M1
W=2
L=0.3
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
C {lab_pin.sym} 20 -70 0 1 {name=l1 lab=vin}
C {lab_pin.sym} 20 -40 0 1 {name=l2 lab=vin}
C {lab_pin.sym} -20 -40 0 0 {name=l3 lab=en}
C {lab_pin.sym} 20 -10 0 1 {name=l4 lab=enb}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M2
W=1
L=0.3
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
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=enb}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 60 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 20 90 0 1 {name=l8 lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -40 0 0 {name=M3
W=8
L=0.35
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
C {lab_pin.sym} 220 -70 0 1 {name=l9 lab=vin}
C {lab_pin.sym} 220 -40 0 1 {name=l10 lab=vin}
C {lab_pin.sym} 180 -40 0 0 {name=l11 lab=en}
C {lab_pin.sym} 220 -10 0 1 {name=l12 lab=gate}
C {sky130_fd_pr/pfet_01v8.sym} 400 -40 0 0 {name=M4
W=12
L=0.25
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
C {lab_pin.sym} 420 -70 0 1 {name=l13 lab=vin}
C {lab_pin.sym} 420 -40 0 1 {name=l14 lab=vin}
C {lab_pin.sym} 380 -40 0 0 {name=l15 lab=hold}
C {lab_pin.sym} 420 -10 0 1 {name=l16 lab=gate}
C {parax_cap.sym} 0 250 0 0 {name=C1 gnd=gnd value=10f m=1}
C {lab_pin.sym} 0 240 0 0 {name=l17 lab=vin}
C {parax_cap.sym} 60 250 0 0 {name=C2 gnd=gnd value=4f m=1}
C {lab_pin.sym} 60 240 0 0 {name=l18 lab=en}
C {parax_cap.sym} 120 250 0 0 {name=C3 gnd=gnd value=6f m=1}
C {lab_pin.sym} 120 240 0 0 {name=l19 lab=enb}
C {parax_cap.sym} 180 250 0 0 {name=C4 gnd=gnd value=4f m=1}
C {lab_pin.sym} 180 240 0 0 {name=l20 lab=hold}
C {parax_cap.sym} 240 250 0 0 {name=C5 gnd=gnd value=8f m=1}
C {lab_pin.sym} 240 240 0 0 {name=l21 lab=gate}
