v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W 2090 um, L 0.25 um from the sizing run of runs/sizing (seed 2026): 0.8 nA of leakage at ff, 85 C, 1.95 V} 60 -120 0 0 0.2 0.2 {}
T {472 fingers of 4.43 um, four for each step of the tail copy's ratio of 118} 60 -95 0 0 0.2 0.2 {}
T {four equal units, 1.41 um wide for matching} 420 -200 0 0 0.2 0.2 {}
T {40 kOhm each: 7.5 uA at 1.2 V, fb = 0.75 vout} 420 -175 0 0 0.2 0.2 {}
T {estimated wire loads} 60 230 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vin}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=gnd}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=gate}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=vout}
C {opin.sym} -200 -80 0 0 {name=p5 lab=fb}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
W=2090
L=0.25
nf=472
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
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=vin}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=gate}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=vout}
C {sky130_fd_pr/res_high_po.sym} 400 -100 0 0 {name=R1
W=1.41
L=172
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -130 0 0 {name=l5 lab=vout}
C {lab_pin.sym} 400 -70 0 0 {name=l6 lab=fb}
C {lab_pin.sym} 380 -100 0 0 {name=l7 lab=gnd}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R2
W=1.41
L=172
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l8 lab=fb}
C {lab_pin.sym} 400 30 0 0 {name=l9 lab=tap2}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=gnd}
C {sky130_fd_pr/res_high_po.sym} 400 100 0 0 {name=R3
W=1.41
L=172
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 70 0 0 {name=l11 lab=tap2}
C {lab_pin.sym} 400 130 0 0 {name=l12 lab=tap1}
C {lab_pin.sym} 380 100 0 0 {name=l13 lab=gnd}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=R4
W=1.41
L=172
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 170 0 0 {name=l14 lab=tap1}
C {lab_pin.sym} 400 230 0 0 {name=l15 lab=gnd}
C {lab_pin.sym} 380 200 0 0 {name=l16 lab=gnd}
C {parax_cap.sym} 100 300 0 0 {name=C1 gnd=gnd value=120f m=1}
C {lab_pin.sym} 100 290 0 0 {name=l17 lab=gate}
C {parax_cap.sym} 160 300 0 0 {name=C2 gnd=gnd value=200f m=1}
C {lab_pin.sym} 160 290 0 0 {name=l18 lab=vout}
C {parax_cap.sym} 220 300 0 0 {name=C3 gnd=gnd value=5f m=1}
C {lab_pin.sym} 220 290 0 0 {name=l19 lab=fb}
C {parax_cap.sym} 280 300 0 0 {name=C4 gnd=gnd value=3f m=1}
C {lab_pin.sym} 280 290 0 0 {name=l20 lab=tap2}
C {parax_cap.sym} 340 300 0 0 {name=C5 gnd=gnd value=3f m=1}
C {lab_pin.sym} 340 290 0 0 {name=l21 lab=tap1}
T {Cff: two 10 x 10 um units across the upper unit, from the same run} 420 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -100 0 0 {name=Cff model=cap_mim_m3_1 W=10 L=10 MF=2 spiceprefix=X}
C {lab_pin.sym} 560 -130 0 0 {name=l22 lab=vout}
C {lab_pin.sym} 560 -70 0 0 {name=l23 lab=fb}
