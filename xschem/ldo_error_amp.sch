v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input pair: W 43 L 1.65 from the sizing run of runs/sizing (seed 2026), W L 71 um2 for offset; 8 fingers for the common centroid} -60 -260 0 0 0.2 0.2 {}
T {mirror load: W 173 L 1.1 from the same run, W L 190 um2 for offset} -60 -235 0 0 0.2 0.2 {}
T {L 1 um or more on M2 and M4 for gds, and headroom of 0.18 V over the pair at ss and -40 C} -60 -210 0 0 0.2 0.2 {}
T {Cc of 10 units, 18.6 pF, from the same run, bottom plate on vout: Miller slew 0.9 V/us at 17 uA} 400 -60 0 0 0.2 0.2 {}
C {iopin.sym} -260 -200 0 0 {name=p1 lab=vin}
C {iopin.sym} -260 -170 0 0 {name=p2 lab=gnd}
C {ipin.sym} -260 -140 0 0 {name=p3 lab=vref}
C {ipin.sym} -260 -110 0 0 {name=p4 lab=fb}
C {iopin.sym} -260 -80 0 0 {name=p5 lab=tail}
C {opin.sym} -260 -50 0 0 {name=p6 lab=gate}
C {iopin.sym} -260 -20 0 0 {name=p7 lab=vout}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=M3
W=173
L=1.1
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
C {lab_pin.sym} 20 -150 0 1 {name=l1 lab=vin}
C {lab_pin.sym} 20 -120 0 1 {name=l2 lab=vin}
C {lab_pin.sym} -20 -120 0 0 {name=l3 lab=mirror}
C {lab_pin.sym} 20 -90 0 1 {name=l4 lab=mirror}
C {sky130_fd_pr/pfet_01v8.sym} 200 -120 0 0 {name=M4
W=173
L=1.1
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
C {lab_pin.sym} 220 -150 0 1 {name=l5 lab=vin}
C {lab_pin.sym} 220 -120 0 1 {name=l6 lab=vin}
C {lab_pin.sym} 180 -120 0 0 {name=l7 lab=mirror}
C {lab_pin.sym} 220 -90 0 1 {name=l8 lab=gate}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 20 0 0 {name=M1
W=43
L=1.65
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -10 0 1 {name=l9 lab=mirror}
C {lab_pin.sym} -20 20 0 0 {name=l10 lab=fb}
C {lab_pin.sym} 20 20 0 1 {name=l11 lab=gnd}
C {lab_pin.sym} 20 50 0 1 {name=l12 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 20 0 0 {name=M2
W=43
L=1.65
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -10 0 1 {name=l13 lab=gate}
C {lab_pin.sym} 180 20 0 0 {name=l14 lab=vref}
C {lab_pin.sym} 220 20 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} 220 50 0 1 {name=l16 lab=tail}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=10 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l17 lab=gate}
C {lab_pin.sym} 400 30 0 0 {name=l18 lab=vout}
