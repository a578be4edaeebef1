v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level detector} -40 -300 0 0 0.3 0.3 {}
T {M3, M4: lvt pair at 1 uA, M3 sixteen units of M4, so fb must come within about 90 mV of vref to win} -40 -270 0 0 0.2 0.2 {}
T {That built-in offset is 120 mV at the output, beyond every static error of the loop.} -40 -250 0 0 0.2 0.2 {}
T {M5 to M10: mirrors of a symmetric OTA, so detect swings from rail to rail} -40 -230 0 0 0.2 0.2 {}
T {release} 760 -300 0 0 0.3 0.3 {}
T {M11, M12: 1 uA into level against a quarter of the tail copy, so level falls once the pass device carries about 0.4 mA} 760 -270 0 0 0.2 0.2 {}
T {M13, M14: long inverter, little crossing current while level moves} 760 -250 0 0 0.2 0.2 {}
T {sink} 1360 -300 0 0 0.3 0.3 {}
T {M15 to M20: on = NOR of detect, enb and conducting} 1360 -270 0 0 0.2 0.2 {}
T {M22: 33 units of M1, the 33 uA that slews the gate, behind the switch M21} 1360 -250 0 0 0.2 0.2 {}
T {estimated wire loads} 0 830 0 0 0.2 0.2 {}
C {iopin.sym} -260 -200 0 0 {name=p1 lab=vin}
C {iopin.sym} -260 -170 0 0 {name=p2 lab=gnd}
C {ipin.sym} -260 -110 0 0 {name=p4 lab=enb}
C {ipin.sym} -260 -80 0 0 {name=p5 lab=iboost}
C {ipin.sym} -260 -50 0 0 {name=p6 lab=fb}
C {ipin.sym} -260 -20 0 0 {name=p7 lab=vref}
C {iopin.sym} -260 10 0 0 {name=p8 lab=gate}
C {iopin.sym} -260 40 0 0 {name=p9 lab=level}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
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
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iboost}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iboost}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=gnd}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2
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
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=detector_tail}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=iboost}
C {lab_pin.sym} 220 0 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 220 30 0 1 {name=l8 lab=gnd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M3
W=32
L=2
nf=16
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
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=fb_side}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=fb}
C {lab_pin.sym} 20 200 0 1 {name=l11 lab=gnd}
C {lab_pin.sym} 20 230 0 1 {name=l12 lab=detector_tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=M4
W=2
L=2
nf=1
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
C {lab_pin.sym} 220 170 0 1 {name=l13 lab=vref_side}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=vref}
C {lab_pin.sym} 220 200 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} 220 230 0 1 {name=l16 lab=detector_tail}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M5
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l17 lab=vin}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=fb_side}
C {lab_pin.sym} 20 400 0 1 {name=l19 lab=vin}
C {lab_pin.sym} 20 430 0 1 {name=l20 lab=fb_side}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M6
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 370 0 1 {name=l21 lab=vin}
C {lab_pin.sym} 180 400 0 0 {name=l22 lab=fb_side}
C {lab_pin.sym} 220 400 0 1 {name=l23 lab=vin}
C {lab_pin.sym} 220 430 0 1 {name=l24 lab=detect}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=M7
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 370 0 1 {name=l25 lab=vin}
C {lab_pin.sym} 380 400 0 0 {name=l26 lab=vref_side}
C {lab_pin.sym} 420 400 0 1 {name=l27 lab=vin}
C {lab_pin.sym} 420 430 0 1 {name=l28 lab=vref_side}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M8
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 370 0 1 {name=l29 lab=vin}
C {lab_pin.sym} 580 400 0 0 {name=l30 lab=vref_side}
C {lab_pin.sym} 620 400 0 1 {name=l31 lab=vin}
C {lab_pin.sym} 620 430 0 1 {name=l32 lab=turn}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M9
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
C {lab_pin.sym} 420 570 0 1 {name=l33 lab=turn}
C {lab_pin.sym} 380 600 0 0 {name=l34 lab=turn}
C {lab_pin.sym} 420 600 0 1 {name=l35 lab=gnd}
C {lab_pin.sym} 420 630 0 1 {name=l36 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M10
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
C {lab_pin.sym} 220 570 0 1 {name=l37 lab=detect}
C {lab_pin.sym} 180 600 0 0 {name=l38 lab=turn}
C {lab_pin.sym} 220 600 0 1 {name=l39 lab=gnd}
C {lab_pin.sym} 220 630 0 1 {name=l40 lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M11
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 1 {name=l41 lab=vin}
C {lab_pin.sym} 780 0 0 0 {name=l42 lab=level_reference}
C {lab_pin.sym} 820 0 0 1 {name=l43 lab=vin}
C {lab_pin.sym} 820 30 0 1 {name=l44 lab=level_reference}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M23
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
C {lab_pin.sym} 820 170 0 1 {name=l45 lab=level_reference}
C {lab_pin.sym} 780 200 0 0 {name=l46 lab=iboost}
C {lab_pin.sym} 820 200 0 1 {name=l47 lab=gnd}
C {lab_pin.sym} 820 230 0 1 {name=l48 lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M12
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 1 {name=l49 lab=vin}
C {lab_pin.sym} 980 0 0 0 {name=l50 lab=level_reference}
C {lab_pin.sym} 1020 0 0 1 {name=l51 lab=vin}
C {lab_pin.sym} 1020 30 0 1 {name=l52 lab=level}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M13
W=0.42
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
C {lab_pin.sym} 1020 170 0 1 {name=l53 lab=vin}
C {lab_pin.sym} 980 200 0 0 {name=l54 lab=level}
C {lab_pin.sym} 1020 200 0 1 {name=l55 lab=vin}
C {lab_pin.sym} 1020 230 0 1 {name=l56 lab=conducting}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M14
W=0.42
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
C {lab_pin.sym} 1020 370 0 1 {name=l57 lab=conducting}
C {lab_pin.sym} 980 400 0 0 {name=l58 lab=level}
C {lab_pin.sym} 1020 400 0 1 {name=l59 lab=gnd}
C {lab_pin.sym} 1020 430 0 1 {name=l60 lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M15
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
C {lab_pin.sym} 1420 -30 0 1 {name=l61 lab=vin}
C {lab_pin.sym} 1380 0 0 0 {name=l62 lab=detect}
C {lab_pin.sym} 1420 0 0 1 {name=l63 lab=vin}
C {lab_pin.sym} 1420 30 0 1 {name=l64 lab=nor_one}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=M16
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
C {lab_pin.sym} 1420 170 0 1 {name=l65 lab=nor_one}
C {lab_pin.sym} 1380 200 0 0 {name=l66 lab=enb}
C {lab_pin.sym} 1420 200 0 1 {name=l67 lab=vin}
C {lab_pin.sym} 1420 230 0 1 {name=l68 lab=nor_two}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=M17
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
C {lab_pin.sym} 1420 370 0 1 {name=l69 lab=nor_two}
C {lab_pin.sym} 1380 400 0 0 {name=l70 lab=conducting}
C {lab_pin.sym} 1420 400 0 1 {name=l71 lab=vin}
C {lab_pin.sym} 1420 430 0 1 {name=l72 lab=on}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M18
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
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 1 {name=l73 lab=on}
C {lab_pin.sym} 1580 0 0 0 {name=l74 lab=detect}
C {lab_pin.sym} 1620 0 0 1 {name=l75 lab=gnd}
C {lab_pin.sym} 1620 30 0 1 {name=l76 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M19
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
spiceprefix=X
}
C {lab_pin.sym} 1620 170 0 1 {name=l77 lab=on}
C {lab_pin.sym} 1580 200 0 0 {name=l78 lab=enb}
C {lab_pin.sym} 1620 200 0 1 {name=l79 lab=gnd}
C {lab_pin.sym} 1620 230 0 1 {name=l80 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M20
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
spiceprefix=X
}
C {lab_pin.sym} 1620 370 0 1 {name=l81 lab=on}
C {lab_pin.sym} 1580 400 0 0 {name=l82 lab=conducting}
C {lab_pin.sym} 1620 400 0 1 {name=l83 lab=gnd}
C {lab_pin.sym} 1620 430 0 1 {name=l84 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M21
W=4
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
spiceprefix=X
}
C {lab_pin.sym} 1820 -30 0 1 {name=l85 lab=gate}
C {lab_pin.sym} 1780 0 0 0 {name=l86 lab=on}
C {lab_pin.sym} 1820 0 0 1 {name=l87 lab=gnd}
C {lab_pin.sym} 1820 30 0 1 {name=l88 lab=sink}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M22
W=66
L=1
nf=33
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
C {lab_pin.sym} 1820 170 0 1 {name=l89 lab=sink}
C {lab_pin.sym} 1780 200 0 0 {name=l90 lab=iboost}
C {lab_pin.sym} 1820 200 0 1 {name=l91 lab=gnd}
C {lab_pin.sym} 1820 230 0 1 {name=l92 lab=gnd}
C {parax_cap.sym} 0 910 0 0 {name=C1 gnd=gnd value=3f m=1}
C {lab_pin.sym} 0 900 0 0 {name=l93 lab=detector_tail}
C {parax_cap.sym} 60 910 0 0 {name=C2 gnd=gnd value=3f m=1}
C {lab_pin.sym} 60 900 0 0 {name=l94 lab=fb_side}
C {parax_cap.sym} 120 910 0 0 {name=C3 gnd=gnd value=3f m=1}
C {lab_pin.sym} 120 900 0 0 {name=l95 lab=vref_side}
C {parax_cap.sym} 180 910 0 0 {name=C4 gnd=gnd value=2f m=1}
C {lab_pin.sym} 180 900 0 0 {name=l96 lab=turn}
C {parax_cap.sym} 240 910 0 0 {name=C5 gnd=gnd value=3f m=1}
C {lab_pin.sym} 240 900 0 0 {name=l97 lab=detect}
C {parax_cap.sym} 300 910 0 0 {name=C6 gnd=gnd value=2f m=1}
C {lab_pin.sym} 300 900 0 0 {name=l98 lab=level_reference}
C {parax_cap.sym} 360 910 0 0 {name=C7 gnd=gnd value=5f m=1}
C {lab_pin.sym} 360 900 0 0 {name=l99 lab=level}
C {parax_cap.sym} 420 910 0 0 {name=C8 gnd=gnd value=2f m=1}
C {lab_pin.sym} 420 900 0 0 {name=l100 lab=conducting}
C {parax_cap.sym} 480 910 0 0 {name=C9 gnd=gnd value=3f m=1}
C {lab_pin.sym} 480 900 0 0 {name=l101 lab=on}
C {parax_cap.sym} 540 910 0 0 {name=C10 gnd=gnd value=3f m=1}
C {lab_pin.sym} 540 900 0 0 {name=l102 lab=sink}
C {parax_cap.sym} 600 910 0 0 {name=C11 gnd=gnd value=3f m=1}
C {lab_pin.sym} 600 900 0 0 {name=l103 lab=iboost}
