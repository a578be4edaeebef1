v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weak inversion at 0.8 uA, L 2 um for matching} -60 55 0 0 0.2 0.2 {}
T {8 units of M1: dVgs = n Ut ln 8 across R1} 500 55 0 0 0.2 0.2 {}
T {one unit, about 87 kOhm: I = n Ut ln 8 / R} 1060 55 0 0 0.2 0.2 {}
T {1:1 core mirror, L 2 um for gds} 1620 55 0 0 0.2 0.2 {}
T {1:1 core mirror, L 2 um for gds} 2180 55 0 0 0.2 0.2 {}
T {PTAT copy biases M7} 2740 55 0 0 0.2 0.2 {}
T {lvt: its Vgs is the CTAT voltage, low for headroom at ss, -40 C} -60 295 0 0 0.2 0.2 {}
T {follower: holds Vgs of M7 across R2 to R9} 500 295 0 0 0.2 0.2 {}
T {200 fF: dominant pole of the M7, M8 loop} 1060 295 0 0 0.2 0.2 {}
T {R2 to R9: eight units, Vgs / 8R; same unit as R1 so the sum scales as 1/R} 1620 295 0 0 0.2 0.2 {}
T {sum device, W L 4 um2: small gate load on g for a fast start} 2740 535 0 0 0.2 0.2 {}
T {diode level shift: s sits a Vgs above g, headroom for M8 at 1.6 V} -60 775 0 0 0.2 0.2 {}
T {0.44 of M1: PTAT part of the sum, through M12; ratio set for flatness} 500 775 0 0 0.2 0.2 {}
T {1:1 with M11: iamp 1 uA} 1060 775 0 0 0.2 0.2 {}
T {1:1 with M11: ilim 1 uA} 1620 775 0 0 0.2 0.2 {}
T {en low: core PMOS gates to vin} 2180 775 0 0 0.2 0.2 {}
T {en low: output gates to vin} 2740 775 0 0 0.2 0.2 {}
T {en low: core NMOS gates to gnd} -60 1015 0 0 0.2 0.2 {}
T {en low: follower gate to gnd} 500 1015 0 0 0.2 0.2 {}
T {cuts the pull-up when en is low; small, so en rising lifts ks at once} 1060 1015 0 0 0.2 0.2 {}
T {M21, M10: weak pull-up, 0.2 to 0.5 uA; gates at gnd keep their channels formed} 1620 1015 0 0 0.2 0.2 {}
T {senses the core: 2x M1 beats the pull-up once it runs} 2740 1015 0 0 0.2 0.2 {}
T {injects into the PMOS diode while ks is high} -60 1255 0 0 0.2 0.2 {}
T {cuts the injecting leg when en is low} 500 1255 0 0 0.2 0.2 {}
T {en low: ks to gnd} 1060 1255 0 0 0.2 0.2 {}
T {quarter copy of the output pulls hold to vin} 1620 1255 0 0 0.2 0.2 {}
T {hold low while ks says the core is off} 2180 1255 0 0 0.2 0.2 {}
T {hold low while en is low} 2740 1255 0 0 0.2 0.2 {}
T {1/16 of M1: hold low until the outputs carry current} -60 1495 0 0 0.2 0.2 {}
T {estimated wire loads} 0 1550 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vin}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=gnd}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=enb}
C {opin.sym} -400 -80 0 0 {name=p5 lab=iamp}
C {opin.sym} -400 -50 0 0 {name=p6 lab=ilim}
C {opin.sym} -400 -20 0 0 {name=p7 lab=hold}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=8
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vgn}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=gnd}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=gnd}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=vgn}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=M2
W=64
L=2
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l5 lab=vgp}
C {lab_pin.sym} 580 30 0 1 {name=l6 lab=vs}
C {lab_pin.sym} 580 0 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vgn}
C {sky130_fd_pr/res_high_po.sym} 1120 0 0 0 {name=R1
W=0.35
L=92
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1120 -30 0 0 {name=l9 lab=vs}
C {lab_pin.sym} 1120 30 0 0 {name=l10 lab=gnd}
C {lab_pin.sym} 1100 0 0 0 {name=l11 lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=M3
W=4
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l12 lab=vin}
C {lab_pin.sym} 1700 30 0 1 {name=l13 lab=vgn}
C {lab_pin.sym} 1700 0 0 1 {name=l14 lab=vin}
C {lab_pin.sym} 1660 0 0 0 {name=l15 lab=vgp}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=M4
W=4
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 1 {name=l16 lab=vin}
C {lab_pin.sym} 2260 30 0 1 {name=l17 lab=vgp}
C {lab_pin.sym} 2260 0 0 1 {name=l18 lab=vin}
C {lab_pin.sym} 2220 0 0 0 {name=l19 lab=vgp}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=M9
W=4
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l20 lab=vin}
C {lab_pin.sym} 2820 30 0 1 {name=l21 lab=b}
C {lab_pin.sym} 2820 0 0 1 {name=l22 lab=vin}
C {lab_pin.sym} 2780 0 0 0 {name=l23 lab=vgp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 240 0 0 {name=M7
W=8
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l24 lab=b}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=gnd}
C {lab_pin.sym} 20 240 0 1 {name=l26 lab=gnd}
C {lab_pin.sym} -20 240 0 0 {name=l27 lab=a}
C {sky130_fd_pr/nfet_01v8.sym} 560 240 0 0 {name=M8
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
spiceprefix=X}
C {lab_pin.sym} 580 210 0 1 {name=l28 lab=s}
C {lab_pin.sym} 580 270 0 1 {name=l29 lab=a}
C {lab_pin.sym} 580 240 0 1 {name=l30 lab=gnd}
C {lab_pin.sym} 540 240 0 0 {name=l31 lab=b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 240 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1120 210 0 0 {name=l32 lab=b}
C {lab_pin.sym} 1120 270 0 0 {name=l33 lab=gnd}
C {sky130_fd_pr/res_high_po.sym} 1680 240 0 0 {name=R2
W=0.35
L=92
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1680 210 0 0 {name=l34 lab=a}
C {lab_pin.sym} 1680 270 0 0 {name=l35 lab=r1}
C {lab_pin.sym} 1660 240 0 0 {name=l36 lab=gnd}
C {sky130_fd_pr/res_high_po.sym} 2240 240 0 0 {name=R3
W=0.35
L=92
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2240 210 0 0 {name=l37 lab=r1}
C {lab_pin.sym} 2240 270 0 0 {name=l38 lab=r2}
C {lab_pin.sym} 2220 240 0 0 {name=l39 lab=gnd}
C {sky130_fd_pr/res_high_po.sym} 2800 240 0 0 {name=R4
W=0.35
L=92
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2800 210 0 0 {name=l40 lab=r2}
C {lab_pin.sym} 2800 270 0 0 {name=l41 lab=r3}
C {lab_pin.sym} 2780 240 0 0 {name=l42 lab=gnd}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=R5
W=0.35
L=92
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 450 0 0 {name=l43 lab=r3}
C {lab_pin.sym} 0 510 0 0 {name=l44 lab=r4}
C {lab_pin.sym} -20 480 0 0 {name=l45 lab=gnd}
C {sky130_fd_pr/res_high_po.sym} 560 480 0 0 {name=R6
W=0.35
L=92
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 560 450 0 0 {name=l46 lab=r4}
C {lab_pin.sym} 560 510 0 0 {name=l47 lab=r5}
C {lab_pin.sym} 540 480 0 0 {name=l48 lab=gnd}
C {sky130_fd_pr/res_high_po.sym} 1120 480 0 0 {name=R7
W=0.35
L=92
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1120 450 0 0 {name=l49 lab=r5}
C {lab_pin.sym} 1120 510 0 0 {name=l50 lab=r6}
C {lab_pin.sym} 1100 480 0 0 {name=l51 lab=gnd}
C {sky130_fd_pr/res_high_po.sym} 1680 480 0 0 {name=R8
W=0.35
L=92
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1680 450 0 0 {name=l52 lab=r6}
C {lab_pin.sym} 1680 510 0 0 {name=l53 lab=r7}
C {lab_pin.sym} 1660 480 0 0 {name=l54 lab=gnd}
C {sky130_fd_pr/res_high_po.sym} 2240 480 0 0 {name=R9
W=0.35
L=92
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2240 450 0 0 {name=l55 lab=r7}
C {lab_pin.sym} 2240 510 0 0 {name=l56 lab=gnd}
C {lab_pin.sym} 2220 480 0 0 {name=l57 lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 480 0 0 {name=M11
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
spiceprefix=X}
C {lab_pin.sym} 2820 450 0 1 {name=l58 lab=vin}
C {lab_pin.sym} 2820 510 0 1 {name=l59 lab=s}
C {lab_pin.sym} 2820 480 0 1 {name=l60 lab=vin}
C {lab_pin.sym} 2780 480 0 0 {name=l61 lab=g}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=M12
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
spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l62 lab=s}
C {lab_pin.sym} 20 750 0 1 {name=l63 lab=g}
C {lab_pin.sym} 20 720 0 1 {name=l64 lab=gnd}
C {lab_pin.sym} -20 720 0 0 {name=l65 lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 560 720 0 0 {name=M13
W=3.5
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 580 690 0 1 {name=l66 lab=g}
C {lab_pin.sym} 580 750 0 1 {name=l67 lab=gnd}
C {lab_pin.sym} 580 720 0 1 {name=l68 lab=gnd}
C {lab_pin.sym} 540 720 0 0 {name=l69 lab=vgn}
C {sky130_fd_pr/pfet_01v8.sym} 1120 720 0 0 {name=M14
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
spiceprefix=X}
C {lab_pin.sym} 1140 690 0 1 {name=l70 lab=vin}
C {lab_pin.sym} 1140 750 0 1 {name=l71 lab=iamp}
C {lab_pin.sym} 1140 720 0 1 {name=l72 lab=vin}
C {lab_pin.sym} 1100 720 0 0 {name=l73 lab=g}
C {sky130_fd_pr/pfet_01v8.sym} 1680 720 0 0 {name=M15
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
spiceprefix=X}
C {lab_pin.sym} 1700 690 0 1 {name=l74 lab=vin}
C {lab_pin.sym} 1700 750 0 1 {name=l75 lab=ilim}
C {lab_pin.sym} 1700 720 0 1 {name=l76 lab=vin}
C {lab_pin.sym} 1660 720 0 0 {name=l77 lab=g}
C {sky130_fd_pr/pfet_01v8.sym} 2240 720 0 0 {name=M16
W=0.42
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
spiceprefix=X}
C {lab_pin.sym} 2260 690 0 1 {name=l78 lab=vin}
C {lab_pin.sym} 2260 750 0 1 {name=l79 lab=vgp}
C {lab_pin.sym} 2260 720 0 1 {name=l80 lab=vin}
C {lab_pin.sym} 2220 720 0 0 {name=l81 lab=en}
C {sky130_fd_pr/pfet_01v8.sym} 2800 720 0 0 {name=M17
W=0.42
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
spiceprefix=X}
C {lab_pin.sym} 2820 690 0 1 {name=l82 lab=vin}
C {lab_pin.sym} 2820 750 0 1 {name=l83 lab=g}
C {lab_pin.sym} 2820 720 0 1 {name=l84 lab=vin}
C {lab_pin.sym} 2780 720 0 0 {name=l85 lab=en}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=M18
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l86 lab=vgn}
C {lab_pin.sym} 20 990 0 1 {name=l87 lab=gnd}
C {lab_pin.sym} 20 960 0 1 {name=l88 lab=gnd}
C {lab_pin.sym} -20 960 0 0 {name=l89 lab=enb}
C {sky130_fd_pr/nfet_01v8.sym} 560 960 0 0 {name=M19
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 580 930 0 1 {name=l90 lab=b}
C {lab_pin.sym} 580 990 0 1 {name=l91 lab=gnd}
C {lab_pin.sym} 580 960 0 1 {name=l92 lab=gnd}
C {lab_pin.sym} 540 960 0 0 {name=l93 lab=enb}
C {sky130_fd_pr/pfet_01v8.sym} 1120 960 0 0 {name=M20
W=0.42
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
spiceprefix=X}
C {lab_pin.sym} 1140 930 0 1 {name=l94 lab=pu}
C {lab_pin.sym} 1140 990 0 1 {name=l95 lab=ks}
C {lab_pin.sym} 1140 960 0 1 {name=l96 lab=vin}
C {lab_pin.sym} 1100 960 0 0 {name=l97 lab=enb}
C {sky130_fd_pr/pfet_01v8.sym} 1680 960 0 0 {name=M21
W=0.55
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1700 930 0 1 {name=l98 lab=pu2}
C {lab_pin.sym} 1700 990 0 1 {name=l99 lab=pu}
C {lab_pin.sym} 1700 960 0 1 {name=l100 lab=vin}
C {lab_pin.sym} 1660 960 0 0 {name=l101 lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 2240 960 0 0 {name=M10
W=0.55
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2260 930 0 1 {name=l102 lab=vin}
C {lab_pin.sym} 2260 990 0 1 {name=l103 lab=pu2}
C {lab_pin.sym} 2260 960 0 1 {name=l104 lab=vin}
C {lab_pin.sym} 2220 960 0 0 {name=l105 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 960 0 0 {name=M22
W=16
L=2
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2820 930 0 1 {name=l106 lab=ks}
C {lab_pin.sym} 2820 990 0 1 {name=l107 lab=gnd}
C {lab_pin.sym} 2820 960 0 1 {name=l108 lab=gnd}
C {lab_pin.sym} 2780 960 0 0 {name=l109 lab=vgn}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M23
W=0.42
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
spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l110 lab=vgp}
C {lab_pin.sym} 20 1230 0 1 {name=l111 lab=nsw}
C {lab_pin.sym} 20 1200 0 1 {name=l112 lab=gnd}
C {lab_pin.sym} -20 1200 0 0 {name=l113 lab=ks}
C {sky130_fd_pr/nfet_01v8.sym} 560 1200 0 0 {name=M24
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 580 1170 0 1 {name=l114 lab=nsw}
C {lab_pin.sym} 580 1230 0 1 {name=l115 lab=gnd}
C {lab_pin.sym} 580 1200 0 1 {name=l116 lab=gnd}
C {lab_pin.sym} 540 1200 0 0 {name=l117 lab=en}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1200 0 0 {name=M25
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1140 1170 0 1 {name=l118 lab=ks}
C {lab_pin.sym} 1140 1230 0 1 {name=l119 lab=gnd}
C {lab_pin.sym} 1140 1200 0 1 {name=l120 lab=gnd}
C {lab_pin.sym} 1100 1200 0 0 {name=l121 lab=enb}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1200 0 0 {name=M26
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
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 1 {name=l122 lab=vin}
C {lab_pin.sym} 1700 1230 0 1 {name=l123 lab=hold}
C {lab_pin.sym} 1700 1200 0 1 {name=l124 lab=vin}
C {lab_pin.sym} 1660 1200 0 0 {name=l125 lab=g}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1200 0 0 {name=M27
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2260 1170 0 1 {name=l126 lab=hold}
C {lab_pin.sym} 2260 1230 0 1 {name=l127 lab=gnd}
C {lab_pin.sym} 2260 1200 0 1 {name=l128 lab=gnd}
C {lab_pin.sym} 2220 1200 0 0 {name=l129 lab=ks}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1200 0 0 {name=M28
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 1 {name=l130 lab=hold}
C {lab_pin.sym} 2820 1230 0 1 {name=l131 lab=gnd}
C {lab_pin.sym} 2820 1200 0 1 {name=l132 lab=gnd}
C {lab_pin.sym} 2780 1200 0 0 {name=l133 lab=enb}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=M29
W=0.5
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l134 lab=hold}
C {lab_pin.sym} 20 1470 0 1 {name=l135 lab=gnd}
C {lab_pin.sym} 20 1440 0 1 {name=l136 lab=gnd}
C {lab_pin.sym} -20 1440 0 0 {name=l137 lab=vgn}
C {parax_cap.sym} 0 1620 0 0 {name=CW1 gnd=gnd value=20f m=1}
C {lab_pin.sym} 0 1610 0 0 {name=l138 lab=vin}
C {parax_cap.sym} 70 1620 0 0 {name=CW2 gnd=gnd value=10f m=1}
C {lab_pin.sym} 70 1610 0 0 {name=l139 lab=vgn}
C {parax_cap.sym} 140 1620 0 0 {name=CW3 gnd=gnd value=10f m=1}
C {lab_pin.sym} 140 1610 0 0 {name=l140 lab=vgp}
C {parax_cap.sym} 210 1620 0 0 {name=CW4 gnd=gnd value=3f m=1}
C {lab_pin.sym} 210 1610 0 0 {name=l141 lab=vs}
C {parax_cap.sym} 280 1620 0 0 {name=CW5 gnd=gnd value=3f m=1}
C {lab_pin.sym} 280 1610 0 0 {name=l142 lab=b}
C {parax_cap.sym} 350 1620 0 0 {name=CW6 gnd=gnd value=5f m=1}
C {lab_pin.sym} 350 1610 0 0 {name=l143 lab=a}
C {parax_cap.sym} 420 1620 0 0 {name=CW7 gnd=gnd value=3f m=1}
C {lab_pin.sym} 420 1610 0 0 {name=l144 lab=r1}
C {parax_cap.sym} 490 1620 0 0 {name=CW8 gnd=gnd value=3f m=1}
C {lab_pin.sym} 490 1610 0 0 {name=l145 lab=r2}
C {parax_cap.sym} 560 1620 0 0 {name=CW9 gnd=gnd value=3f m=1}
C {lab_pin.sym} 560 1610 0 0 {name=l146 lab=r3}
C {parax_cap.sym} 630 1620 0 0 {name=CW10 gnd=gnd value=3f m=1}
C {lab_pin.sym} 630 1610 0 0 {name=l147 lab=r4}
C {parax_cap.sym} 700 1620 0 0 {name=CW11 gnd=gnd value=3f m=1}
C {lab_pin.sym} 700 1610 0 0 {name=l148 lab=r5}
C {parax_cap.sym} 770 1620 0 0 {name=CW12 gnd=gnd value=3f m=1}
C {lab_pin.sym} 770 1610 0 0 {name=l149 lab=r6}
C {parax_cap.sym} 840 1620 0 0 {name=CW13 gnd=gnd value=3f m=1}
C {lab_pin.sym} 840 1610 0 0 {name=l150 lab=r7}
C {parax_cap.sym} 910 1620 0 0 {name=CW14 gnd=gnd value=3f m=1}
C {lab_pin.sym} 910 1610 0 0 {name=l151 lab=s}
C {parax_cap.sym} 980 1620 0 0 {name=CW15 gnd=gnd value=8f m=1}
C {lab_pin.sym} 980 1610 0 0 {name=l152 lab=g}
C {parax_cap.sym} 1050 1620 0 0 {name=CW16 gnd=gnd value=5f m=1}
C {lab_pin.sym} 1050 1610 0 0 {name=l153 lab=iamp}
C {parax_cap.sym} 1120 1620 0 0 {name=CW17 gnd=gnd value=5f m=1}
C {lab_pin.sym} 1120 1610 0 0 {name=l154 lab=ilim}
C {parax_cap.sym} 1190 1620 0 0 {name=CW18 gnd=gnd value=3f m=1}
C {lab_pin.sym} 1190 1610 0 0 {name=l155 lab=en}
C {parax_cap.sym} 1260 1620 0 0 {name=CW19 gnd=gnd value=3f m=1}
C {lab_pin.sym} 1260 1610 0 0 {name=l156 lab=enb}
C {parax_cap.sym} 1330 1620 0 0 {name=CW20 gnd=gnd value=3f m=1}
C {lab_pin.sym} 1330 1610 0 0 {name=l157 lab=ks}
C {parax_cap.sym} 1400 1620 0 0 {name=CW21 gnd=gnd value=1f m=1}
C {lab_pin.sym} 1400 1610 0 0 {name=l158 lab=pu}
C {parax_cap.sym} 1470 1620 0 0 {name=CW22 gnd=gnd value=1f m=1}
C {lab_pin.sym} 1470 1610 0 0 {name=l159 lab=pu2}
C {parax_cap.sym} 1540 1620 0 0 {name=CW23 gnd=gnd value=1f m=1}
C {lab_pin.sym} 1540 1610 0 0 {name=l160 lab=nsw}
C {parax_cap.sym} 1610 1620 0 0 {name=CW24 gnd=gnd value=3f m=1}
C {lab_pin.sym} 1610 1610 0 0 {name=l161 lab=hold}
