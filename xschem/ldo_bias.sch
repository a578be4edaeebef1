v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta multiplier} -40 -300 0 0 0.3 0.3 {}
T {M1: weak inversion at 0.8 uA, L 2 um for matching} -40 -270 0 0 0.2 0.2 {}
T {M2: 8 units of M1, so dVgs = n Ut ln 8 across R1} -40 -250 0 0 0.2 0.2 {}
T {R1: one unit of about 87 kOhm, I = n Ut ln 8 / R} -40 -230 0 0 0.2 0.2 {}
T {M3, M4: 1:1 core mirror, L 2 um for gds} -40 -210 0 0 0.2 0.2 {}
T {ctat leg} 560 -300 0 0 0.3 0.3 {}
T {M9: PTAT copy that biases M7} 560 -270 0 0 0.2 0.2 {}
T {M7: lvt, its Vgs is the CTAT voltage, low for headroom at ss and -40 C} 560 -250 0 0 0.2 0.2 {}
T {M8: follower that holds the Vgs of M7 across R2 to R9} 560 -230 0 0 0.2 0.2 {}
T {C1: 200 fF, dominant pole of the M7 and M8 loop} 560 -210 0 0 0.2 0.2 {}
T {R2 to R9: eight units of R1, Vgs / 8R, so the sum scales as 1/R} 560 -190 0 0 0.2 0.2 {}
T {sum and outputs} 1460 -300 0 0 0.3 0.3 {}
T {M11: sum device, W L 4 um2, small gate load on g for a fast start} 1460 -270 0 0 0.2 0.2 {}
T {M12: diode level shift, s sits a Vgs above g for the headroom of M8 at 1.6 V} 1460 -250 0 0 0.2 0.2 {}
T {M13: 0.44 of M1, the PTAT part of the sum, ratio set for flatness} 1460 -230 0 0 0.2 0.2 {}
T {M14, M30, M31: 1:1 with M11, 1 uA each into iamp, iboost and icopy} 1460 -210 0 0 0.2 0.2 {}
T {shutdown} -40 560 0 0 0.3 0.3 {}
T {M16, M17: en low, PMOS gates to vin} -40 590 0 0 0.2 0.2 {}
T {M18, M19: en low, core and follower gates to gnd} -40 610 0 0 0.2 0.2 {}
T {start-up by level} 860 560 0 0 0.3 0.3 {}
T {M10, M21: weak pull-up of 0.2 to 0.5 uA, gates at gnd keep their channels formed} 860 590 0 0 0.2 0.2 {}
T {M20: cuts the pull-up when en is low, small so en rising lifts ks at once} 860 610 0 0 0.2 0.2 {}
T {M22: senses the core, 2 units of M1 beat the pull-up once it runs} 860 630 0 0 0.2 0.2 {}
T {M23: injects into the PMOS diode while ks is high, M24 cuts it when en is low} 860 650 0 0 0.2 0.2 {}
T {M25: en low, ks to gnd} 860 670 0 0 0.2 0.2 {}
T {hold} 1960 560 0 0 0.3 0.3 {}
T {M26: quarter copy of the output pulls hold to vin} 1960 590 0 0 0.2 0.2 {}
T {M27, M28: hold low while ks says the core is off, and while en is low} 1960 610 0 0 0.2 0.2 {}
T {M29: 1/16 of M1, hold low until the outputs carry current} 1960 630 0 0 0.2 0.2 {}
T {estimated wire loads} 0 1140 0 0 0.2 0.2 {}
T {ilim} 2560 -300 0 0 0.3 0.3 {}
T {its own sum of a CTAT and a PTAT part, so that the trip does not carry the mismatch of M11} 2560 -270 0 0 0.2 0.2 {}
T {M32: copy of M8, holds the Vgs of M7 across R10 to R17, the CTAT part} 2560 -250 0 0 0.2 0.2 {}
T {M33: a quarter of M1, the PTAT part, small since the core's mismatch rides on it} 2560 -230 0 0 0.2 0.2 {}
T {M34: level shift as M12; M35: sum device, three units of W 8 L 4} 2560 -210 0 0 0.2 0.2 {}
T {M15: four units of M35, about 1.05 uA into ilim} 2560 -190 0 0 0.2 0.2 {}
T {M36: en low, the sum's gate to vin} 2560 -170 0 0 0.2 0.2 {}
T {start of ilim by level} 4000 -300 0 0 0.3 0.3 {}
T {M42: en low, ilim_sum to gnd, so that en rising finds the sum off} 4000 -270 0 0 0.2 0.2 {}
T {M37: senses the sum, which rises above its Vt once M35 beats the CTAT part} 4000 -250 0 0 0.2 0.2 {}
T {M38: a quarter of M3, lifts kick while the sum is low} 4000 -230 0 0 0.2 0.2 {}
T {M40, M41: kick sink, eight times the W/L of M1 at a short length, pulls the} 4000 -210 0 0 0.2 0.2 {}
T {224 um2 gate line of M35 and M15 down, so ilim is up within 0.5 us of en} 4000 -195 0 0 0.2 0.2 {}
T {M39: en low, kick to gnd} 4000 -175 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vin}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=gnd}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=en}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=enb}
C {opin.sym} -300 -80 0 0 {name=p5 lab=iamp}
C {opin.sym} -300 -50 0 0 {name=p6 lab=ilim}
C {opin.sym} -300 -35 0 0 {name=p8 lab=iboost}
C {opin.sym} -300 -28 0 0 {name=p9 lab=icopy}
C {opin.sym} -300 -20 0 0 {name=p7 lab=hold}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1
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
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=vgn}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=vgn}
C {lab_pin.sym} 20 200 0 1 {name=l3 lab=gnd}
C {lab_pin.sym} 20 230 0 1 {name=l4 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M2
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
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 1 {name=l5 lab=vgp}
C {lab_pin.sym} 180 200 0 0 {name=l6 lab=vgn}
C {lab_pin.sym} 220 200 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 220 230 0 1 {name=l8 lab=vs}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=R1
W=0.35
L=92
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 170 0 0 {name=l9 lab=vs}
C {lab_pin.sym} 380 200 0 0 {name=l10 lab=gnd}
C {lab_pin.sym} 400 230 0 0 {name=l11 lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M3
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
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l12 lab=vin}
C {lab_pin.sym} 20 0 0 1 {name=l13 lab=vin}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=vgp}
C {lab_pin.sym} 20 30 0 1 {name=l15 lab=vgn}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M4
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
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l16 lab=vin}
C {lab_pin.sym} 220 0 0 1 {name=l17 lab=vin}
C {lab_pin.sym} 180 0 0 0 {name=l18 lab=vgp}
C {lab_pin.sym} 220 30 0 1 {name=l19 lab=vgp}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M9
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
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l20 lab=vin}
C {lab_pin.sym} 620 0 0 1 {name=l21 lab=vin}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=vgp}
C {lab_pin.sym} 620 30 0 1 {name=l23 lab=b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=M7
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
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 1 {name=l24 lab=b}
C {lab_pin.sym} 580 200 0 0 {name=l25 lab=a}
C {lab_pin.sym} 620 200 0 1 {name=l26 lab=gnd}
C {lab_pin.sym} 620 230 0 1 {name=l27 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M8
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
C {lab_pin.sym} 820 170 0 1 {name=l28 lab=s}
C {lab_pin.sym} 780 200 0 0 {name=l29 lab=b}
C {lab_pin.sym} 820 200 0 1 {name=l30 lab=gnd}
C {lab_pin.sym} 820 230 0 1 {name=l31 lab=a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l32 lab=b}
C {lab_pin.sym} 1000 230 0 0 {name=l33 lab=gnd}
C {sky130_fd_pr/res_high_po.sym} 600 400 0 0 {name=R2
W=0.35
L=92
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 370 0 0 {name=l34 lab=a}
C {lab_pin.sym} 580 400 0 0 {name=l35 lab=gnd}
C {lab_pin.sym} 600 430 0 0 {name=l36 lab=r1}
C {sky130_fd_pr/res_high_po.sym} 700 400 0 0 {name=R3
W=0.35
L=92
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 370 0 0 {name=l37 lab=r1}
C {lab_pin.sym} 680 400 0 0 {name=l38 lab=gnd}
C {lab_pin.sym} 700 430 0 0 {name=l39 lab=r2}
C {sky130_fd_pr/res_high_po.sym} 800 400 0 0 {name=R4
W=0.35
L=92
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 370 0 0 {name=l40 lab=r2}
C {lab_pin.sym} 780 400 0 0 {name=l41 lab=gnd}
C {lab_pin.sym} 800 430 0 0 {name=l42 lab=r3}
C {sky130_fd_pr/res_high_po.sym} 900 400 0 0 {name=R5
W=0.35
L=92
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 370 0 0 {name=l43 lab=r3}
C {lab_pin.sym} 880 400 0 0 {name=l44 lab=gnd}
C {lab_pin.sym} 900 430 0 0 {name=l45 lab=r4}
C {sky130_fd_pr/res_high_po.sym} 1000 400 0 0 {name=R6
W=0.35
L=92
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 370 0 0 {name=l46 lab=r4}
C {lab_pin.sym} 980 400 0 0 {name=l47 lab=gnd}
C {lab_pin.sym} 1000 430 0 0 {name=l48 lab=r5}
C {sky130_fd_pr/res_high_po.sym} 1100 400 0 0 {name=R7
W=0.35
L=92
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1100 370 0 0 {name=l49 lab=r5}
C {lab_pin.sym} 1080 400 0 0 {name=l50 lab=gnd}
C {lab_pin.sym} 1100 430 0 0 {name=l51 lab=r6}
C {sky130_fd_pr/res_high_po.sym} 1200 400 0 0 {name=R8
W=0.35
L=92
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 370 0 0 {name=l52 lab=r6}
C {lab_pin.sym} 1180 400 0 0 {name=l53 lab=gnd}
C {lab_pin.sym} 1200 430 0 0 {name=l54 lab=r7}
C {sky130_fd_pr/res_high_po.sym} 1300 400 0 0 {name=R9
W=0.35
L=92
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 370 0 0 {name=l55 lab=r7}
C {lab_pin.sym} 1280 400 0 0 {name=l56 lab=gnd}
C {lab_pin.sym} 1300 430 0 0 {name=l57 lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M11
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
C {lab_pin.sym} 1520 -30 0 1 {name=l58 lab=vin}
C {lab_pin.sym} 1520 0 0 1 {name=l59 lab=vin}
C {lab_pin.sym} 1480 0 0 0 {name=l60 lab=g}
C {lab_pin.sym} 1520 30 0 1 {name=l61 lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M12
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
C {lab_pin.sym} 1520 170 0 1 {name=l62 lab=s}
C {lab_pin.sym} 1480 200 0 0 {name=l63 lab=s}
C {lab_pin.sym} 1520 200 0 1 {name=l64 lab=gnd}
C {lab_pin.sym} 1520 230 0 1 {name=l65 lab=g}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=M13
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
spiceprefix=X
}
C {lab_pin.sym} 1520 370 0 1 {name=l66 lab=g}
C {lab_pin.sym} 1480 400 0 0 {name=l67 lab=vgn}
C {lab_pin.sym} 1520 400 0 1 {name=l68 lab=gnd}
C {lab_pin.sym} 1520 430 0 1 {name=l69 lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=M14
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
C {lab_pin.sym} 1720 -30 0 1 {name=l70 lab=vin}
C {lab_pin.sym} 1720 0 0 1 {name=l71 lab=vin}
C {lab_pin.sym} 1680 0 0 0 {name=l72 lab=g}
C {lab_pin.sym} 1720 30 0 1 {name=l73 lab=iamp}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=M15
W=8
L=4
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1920 -30 0 1 {name=l74 lab=vin}
C {lab_pin.sym} 1920 0 0 1 {name=l75 lab=vin}
C {lab_pin.sym} 1880 0 0 0 {name=l76 lab=ilim_gate}
C {lab_pin.sym} 1920 30 0 1 {name=l77 lab=ilim}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M30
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
C {lab_pin.sym} 2120 -30 0 1 {name=l301 lab=vin}
C {lab_pin.sym} 2120 0 0 1 {name=l302 lab=vin}
C {lab_pin.sym} 2080 0 0 0 {name=l303 lab=g}
C {lab_pin.sym} 2120 30 0 1 {name=l304 lab=iboost}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=M31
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
C {lab_pin.sym} 2320 -30 0 1 {name=l321 lab=vin}
C {lab_pin.sym} 2320 0 0 1 {name=l322 lab=vin}
C {lab_pin.sym} 2280 0 0 0 {name=l323 lab=g}
C {lab_pin.sym} 2320 30 0 1 {name=l324 lab=icopy}
C {sky130_fd_pr/pfet_01v8.sym} 0 760 0 0 {name=M16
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
spiceprefix=X
}
C {lab_pin.sym} 20 730 0 1 {name=l78 lab=vin}
C {lab_pin.sym} 20 760 0 1 {name=l79 lab=vin}
C {lab_pin.sym} -20 760 0 0 {name=l80 lab=en}
C {lab_pin.sym} 20 790 0 1 {name=l81 lab=vgp}
C {sky130_fd_pr/pfet_01v8.sym} 200 760 0 0 {name=M17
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
spiceprefix=X
}
C {lab_pin.sym} 220 730 0 1 {name=l82 lab=vin}
C {lab_pin.sym} 220 760 0 1 {name=l83 lab=vin}
C {lab_pin.sym} 180 760 0 0 {name=l84 lab=en}
C {lab_pin.sym} 220 790 0 1 {name=l85 lab=g}
C {sky130_fd_pr/nfet_01v8.sym} 400 760 0 0 {name=M18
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
C {lab_pin.sym} 420 730 0 1 {name=l86 lab=vgn}
C {lab_pin.sym} 380 760 0 0 {name=l87 lab=enb}
C {lab_pin.sym} 420 760 0 1 {name=l88 lab=gnd}
C {lab_pin.sym} 420 790 0 1 {name=l89 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 600 760 0 0 {name=M19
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
C {lab_pin.sym} 620 730 0 1 {name=l90 lab=b}
C {lab_pin.sym} 580 760 0 0 {name=l91 lab=enb}
C {lab_pin.sym} 620 760 0 1 {name=l92 lab=gnd}
C {lab_pin.sym} 620 790 0 1 {name=l93 lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 900 760 0 0 {name=M10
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
spiceprefix=X
}
C {lab_pin.sym} 920 730 0 1 {name=l94 lab=vin}
C {lab_pin.sym} 920 760 0 1 {name=l95 lab=vin}
C {lab_pin.sym} 880 760 0 0 {name=l96 lab=gnd}
C {lab_pin.sym} 920 790 0 1 {name=l97 lab=pu2}
C {sky130_fd_pr/pfet_01v8.sym} 900 880 0 0 {name=M21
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
spiceprefix=X
}
C {lab_pin.sym} 920 850 0 1 {name=l98 lab=pu2}
C {lab_pin.sym} 920 880 0 1 {name=l99 lab=vin}
C {lab_pin.sym} 880 880 0 0 {name=l100 lab=gnd}
C {lab_pin.sym} 920 910 0 1 {name=l101 lab=pu}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=M20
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
spiceprefix=X
}
C {lab_pin.sym} 920 970 0 1 {name=l102 lab=pu}
C {lab_pin.sym} 920 1000 0 1 {name=l103 lab=vin}
C {lab_pin.sym} 880 1000 0 0 {name=l104 lab=enb}
C {lab_pin.sym} 920 1030 0 1 {name=l105 lab=ks}
C {sky130_fd_pr/nfet_01v8.sym} 1100 760 0 0 {name=M22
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
spiceprefix=X
}
C {lab_pin.sym} 1120 730 0 1 {name=l106 lab=ks}
C {lab_pin.sym} 1080 760 0 0 {name=l107 lab=vgn}
C {lab_pin.sym} 1120 760 0 1 {name=l108 lab=gnd}
C {lab_pin.sym} 1120 790 0 1 {name=l109 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 760 0 0 {name=M23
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
spiceprefix=X
}
C {lab_pin.sym} 1320 730 0 1 {name=l110 lab=vgp}
C {lab_pin.sym} 1280 760 0 0 {name=l111 lab=ks}
C {lab_pin.sym} 1320 760 0 1 {name=l112 lab=gnd}
C {lab_pin.sym} 1320 790 0 1 {name=l113 lab=nsw}
C {sky130_fd_pr/nfet_01v8.sym} 1300 880 0 0 {name=M24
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
C {lab_pin.sym} 1320 850 0 1 {name=l114 lab=nsw}
C {lab_pin.sym} 1280 880 0 0 {name=l115 lab=en}
C {lab_pin.sym} 1320 880 0 1 {name=l116 lab=gnd}
C {lab_pin.sym} 1320 910 0 1 {name=l117 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 760 0 0 {name=M25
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
C {lab_pin.sym} 1520 730 0 1 {name=l118 lab=ks}
C {lab_pin.sym} 1480 760 0 0 {name=l119 lab=enb}
C {lab_pin.sym} 1520 760 0 1 {name=l120 lab=gnd}
C {lab_pin.sym} 1520 790 0 1 {name=l121 lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 760 0 0 {name=M26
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
spiceprefix=X
}
C {lab_pin.sym} 2020 730 0 1 {name=l122 lab=vin}
C {lab_pin.sym} 2020 760 0 1 {name=l123 lab=vin}
C {lab_pin.sym} 1980 760 0 0 {name=l124 lab=g}
C {lab_pin.sym} 2020 790 0 1 {name=l125 lab=hold}
C {sky130_fd_pr/nfet_01v8.sym} 2000 880 0 0 {name=M27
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
C {lab_pin.sym} 2020 850 0 1 {name=l126 lab=hold}
C {lab_pin.sym} 1980 880 0 0 {name=l127 lab=ks}
C {lab_pin.sym} 2020 880 0 1 {name=l128 lab=gnd}
C {lab_pin.sym} 2020 910 0 1 {name=l129 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 880 0 0 {name=M28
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
C {lab_pin.sym} 2220 850 0 1 {name=l130 lab=hold}
C {lab_pin.sym} 2180 880 0 0 {name=l131 lab=enb}
C {lab_pin.sym} 2220 880 0 1 {name=l132 lab=gnd}
C {lab_pin.sym} 2220 910 0 1 {name=l133 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 880 0 0 {name=M29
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
spiceprefix=X
}
C {lab_pin.sym} 2420 850 0 1 {name=l134 lab=hold}
C {lab_pin.sym} 2380 880 0 0 {name=l135 lab=vgn}
C {lab_pin.sym} 2420 880 0 1 {name=l136 lab=gnd}
C {lab_pin.sym} 2420 910 0 1 {name=l137 lab=gnd}
C {parax_cap.sym} 0 1210 0 0 {name=C2 gnd=gnd value=20f m=1}
C {lab_pin.sym} 0 1200 0 0 {name=l138 lab=vin}
C {parax_cap.sym} 60 1210 0 0 {name=C3 gnd=gnd value=10f m=1}
C {lab_pin.sym} 60 1200 0 0 {name=l139 lab=vgn}
C {parax_cap.sym} 120 1210 0 0 {name=C4 gnd=gnd value=10f m=1}
C {lab_pin.sym} 120 1200 0 0 {name=l140 lab=vgp}
C {parax_cap.sym} 180 1210 0 0 {name=C5 gnd=gnd value=3f m=1}
C {lab_pin.sym} 180 1200 0 0 {name=l141 lab=vs}
C {parax_cap.sym} 240 1210 0 0 {name=C6 gnd=gnd value=3f m=1}
C {lab_pin.sym} 240 1200 0 0 {name=l142 lab=b}
C {parax_cap.sym} 300 1210 0 0 {name=C7 gnd=gnd value=5f m=1}
C {lab_pin.sym} 300 1200 0 0 {name=l143 lab=a}
C {parax_cap.sym} 360 1210 0 0 {name=C8 gnd=gnd value=3f m=1}
C {lab_pin.sym} 360 1200 0 0 {name=l144 lab=r1}
C {parax_cap.sym} 420 1210 0 0 {name=C9 gnd=gnd value=3f m=1}
C {lab_pin.sym} 420 1200 0 0 {name=l145 lab=r2}
C {parax_cap.sym} 480 1210 0 0 {name=C10 gnd=gnd value=3f m=1}
C {lab_pin.sym} 480 1200 0 0 {name=l146 lab=r3}
C {parax_cap.sym} 540 1210 0 0 {name=C11 gnd=gnd value=3f m=1}
C {lab_pin.sym} 540 1200 0 0 {name=l147 lab=r4}
C {parax_cap.sym} 600 1210 0 0 {name=C12 gnd=gnd value=3f m=1}
C {lab_pin.sym} 600 1200 0 0 {name=l148 lab=r5}
C {parax_cap.sym} 660 1210 0 0 {name=C13 gnd=gnd value=3f m=1}
C {lab_pin.sym} 660 1200 0 0 {name=l149 lab=r6}
C {parax_cap.sym} 720 1210 0 0 {name=C14 gnd=gnd value=3f m=1}
C {lab_pin.sym} 720 1200 0 0 {name=l150 lab=r7}
C {parax_cap.sym} 780 1210 0 0 {name=C15 gnd=gnd value=3f m=1}
C {lab_pin.sym} 780 1200 0 0 {name=l151 lab=s}
C {parax_cap.sym} 840 1210 0 0 {name=C16 gnd=gnd value=8f m=1}
C {lab_pin.sym} 840 1200 0 0 {name=l152 lab=g}
C {parax_cap.sym} 900 1210 0 0 {name=C17 gnd=gnd value=5f m=1}
C {lab_pin.sym} 900 1200 0 0 {name=l153 lab=iamp}
C {parax_cap.sym} 960 1210 0 0 {name=C18 gnd=gnd value=5f m=1}
C {lab_pin.sym} 960 1200 0 0 {name=l154 lab=ilim}
C {parax_cap.sym} 1440 1210 0 0 {name=C26 gnd=gnd value=5f m=1}
C {lab_pin.sym} 1440 1200 0 0 {name=l310 lab=iboost}
C {parax_cap.sym} 1500 1210 0 0 {name=C27 gnd=gnd value=5f m=1}
C {lab_pin.sym} 1500 1200 0 0 {name=l330 lab=icopy}
C {parax_cap.sym} 1020 1210 0 0 {name=C19 gnd=gnd value=3f m=1}
C {lab_pin.sym} 1020 1200 0 0 {name=l155 lab=en}
C {parax_cap.sym} 1080 1210 0 0 {name=C20 gnd=gnd value=3f m=1}
C {lab_pin.sym} 1080 1200 0 0 {name=l156 lab=enb}
C {parax_cap.sym} 1140 1210 0 0 {name=C21 gnd=gnd value=3f m=1}
C {lab_pin.sym} 1140 1200 0 0 {name=l157 lab=ks}
C {parax_cap.sym} 1200 1210 0 0 {name=C22 gnd=gnd value=1f m=1}
C {lab_pin.sym} 1200 1200 0 0 {name=l158 lab=pu}
C {parax_cap.sym} 1260 1210 0 0 {name=C23 gnd=gnd value=1f m=1}
C {lab_pin.sym} 1260 1200 0 0 {name=l159 lab=pu2}
C {parax_cap.sym} 1320 1210 0 0 {name=C24 gnd=gnd value=1f m=1}
C {lab_pin.sym} 1320 1200 0 0 {name=l160 lab=nsw}
C {parax_cap.sym} 1380 1210 0 0 {name=C25 gnd=gnd value=3f m=1}
C {lab_pin.sym} 1380 1200 0 0 {name=l161 lab=hold}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=M35
W=8
L=4
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 -30 0 1 {name=l401 lab=vin}
C {lab_pin.sym} 2620 0 0 1 {name=l402 lab=vin}
C {lab_pin.sym} 2580 0 0 0 {name=l403 lab=ilim_gate}
C {lab_pin.sym} 2620 30 0 1 {name=l404 lab=ilim_sum}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=M36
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
spiceprefix=X
}
C {lab_pin.sym} 2820 -30 0 1 {name=l405 lab=vin}
C {lab_pin.sym} 2820 0 0 1 {name=l406 lab=vin}
C {lab_pin.sym} 2780 0 0 0 {name=l407 lab=en}
C {lab_pin.sym} 2820 30 0 1 {name=l408 lab=ilim_gate}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=M34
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
C {lab_pin.sym} 2620 170 0 1 {name=l409 lab=ilim_sum}
C {lab_pin.sym} 2620 200 0 1 {name=l410 lab=gnd}
C {lab_pin.sym} 2580 200 0 0 {name=l411 lab=ilim_sum}
C {lab_pin.sym} 2620 230 0 1 {name=l412 lab=ilim_gate}
C {sky130_fd_pr/nfet_01v8.sym} 2600 400 0 0 {name=M33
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 370 0 1 {name=l413 lab=ilim_gate}
C {lab_pin.sym} 2620 400 0 1 {name=l414 lab=gnd}
C {lab_pin.sym} 2580 400 0 0 {name=l415 lab=vgn}
C {lab_pin.sym} 2620 430 0 1 {name=l416 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=M32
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
C {lab_pin.sym} 2820 170 0 1 {name=l417 lab=ilim_sum}
C {lab_pin.sym} 2820 200 0 1 {name=l418 lab=gnd}
C {lab_pin.sym} 2780 200 0 0 {name=l419 lab=b}
C {lab_pin.sym} 2820 230 0 1 {name=l420 lab=ilim_ctat}
C {sky130_fd_pr/res_high_po.sym} 3000 400 0 0 {name=R10
W=0.35
L=92
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3000 370 0 0 {name=l421 lab=ilim_ctat}
C {lab_pin.sym} 2980 400 0 0 {name=l422 lab=gnd}
C {lab_pin.sym} 3000 430 0 0 {name=l423 lab=ilim_r1}
C {sky130_fd_pr/res_high_po.sym} 3100 400 0 0 {name=R11
W=0.35
L=92
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3100 370 0 0 {name=l424 lab=ilim_r1}
C {lab_pin.sym} 3080 400 0 0 {name=l425 lab=gnd}
C {lab_pin.sym} 3100 430 0 0 {name=l426 lab=ilim_r2}
C {sky130_fd_pr/res_high_po.sym} 3200 400 0 0 {name=R12
W=0.35
L=92
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3200 370 0 0 {name=l427 lab=ilim_r2}
C {lab_pin.sym} 3180 400 0 0 {name=l428 lab=gnd}
C {lab_pin.sym} 3200 430 0 0 {name=l429 lab=ilim_r3}
C {sky130_fd_pr/res_high_po.sym} 3300 400 0 0 {name=R13
W=0.35
L=92
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3300 370 0 0 {name=l430 lab=ilim_r3}
C {lab_pin.sym} 3280 400 0 0 {name=l431 lab=gnd}
C {lab_pin.sym} 3300 430 0 0 {name=l432 lab=ilim_r4}
C {sky130_fd_pr/res_high_po.sym} 3400 400 0 0 {name=R14
W=0.35
L=92
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3400 370 0 0 {name=l433 lab=ilim_r4}
C {lab_pin.sym} 3380 400 0 0 {name=l434 lab=gnd}
C {lab_pin.sym} 3400 430 0 0 {name=l435 lab=ilim_r5}
C {sky130_fd_pr/res_high_po.sym} 3500 400 0 0 {name=R15
W=0.35
L=92
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3500 370 0 0 {name=l436 lab=ilim_r5}
C {lab_pin.sym} 3480 400 0 0 {name=l437 lab=gnd}
C {lab_pin.sym} 3500 430 0 0 {name=l438 lab=ilim_r6}
C {sky130_fd_pr/res_high_po.sym} 3600 400 0 0 {name=R16
W=0.35
L=92
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3600 370 0 0 {name=l439 lab=ilim_r6}
C {lab_pin.sym} 3580 400 0 0 {name=l440 lab=gnd}
C {lab_pin.sym} 3600 430 0 0 {name=l441 lab=ilim_r7}
C {sky130_fd_pr/res_high_po.sym} 3700 400 0 0 {name=R17
W=0.35
L=92
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3700 370 0 0 {name=l442 lab=ilim_r7}
C {lab_pin.sym} 3680 400 0 0 {name=l443 lab=gnd}
C {lab_pin.sym} 3700 430 0 0 {name=l444 lab=gnd}
C {parax_cap.sym} 1560 1210 0 0 {name=C28 gnd=gnd value=5f m=1}
C {lab_pin.sym} 1560 1200 0 0 {name=l445 lab=ilim_sum}
C {parax_cap.sym} 1620 1210 0 0 {name=C29 gnd=gnd value=8f m=1}
C {lab_pin.sym} 1620 1200 0 0 {name=l446 lab=ilim_gate}
C {parax_cap.sym} 1680 1210 0 0 {name=C30 gnd=gnd value=5f m=1}
C {lab_pin.sym} 1680 1200 0 0 {name=l447 lab=ilim_ctat}
C {parax_cap.sym} 1740 1210 0 0 {name=C31 gnd=gnd value=3f m=1}
C {lab_pin.sym} 1740 1200 0 0 {name=l448 lab=ilim_r1}
C {parax_cap.sym} 1800 1210 0 0 {name=C32 gnd=gnd value=3f m=1}
C {lab_pin.sym} 1800 1200 0 0 {name=l449 lab=ilim_r2}
C {parax_cap.sym} 1860 1210 0 0 {name=C33 gnd=gnd value=3f m=1}
C {lab_pin.sym} 1860 1200 0 0 {name=l450 lab=ilim_r3}
C {parax_cap.sym} 1920 1210 0 0 {name=C34 gnd=gnd value=3f m=1}
C {lab_pin.sym} 1920 1200 0 0 {name=l451 lab=ilim_r4}
C {parax_cap.sym} 1980 1210 0 0 {name=C35 gnd=gnd value=3f m=1}
C {lab_pin.sym} 1980 1200 0 0 {name=l452 lab=ilim_r5}
C {parax_cap.sym} 2040 1210 0 0 {name=C36 gnd=gnd value=3f m=1}
C {lab_pin.sym} 2040 1200 0 0 {name=l453 lab=ilim_r6}
C {parax_cap.sym} 2100 1210 0 0 {name=C37 gnd=gnd value=3f m=1}
C {lab_pin.sym} 2100 1200 0 0 {name=l454 lab=ilim_r7}
C {sky130_fd_pr/nfet_01v8.sym} 4000 200 0 0 {name=M37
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
C {lab_pin.sym} 4020 170 0 1 {name=l901 lab=kick}
C {lab_pin.sym} 4020 200 0 1 {name=l902 lab=gnd}
C {lab_pin.sym} 3980 200 0 0 {name=l903 lab=ilim_sum}
C {lab_pin.sym} 4020 230 0 1 {name=l904 lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=M38
W=1
L=2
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
C {lab_pin.sym} 4020 -30 0 1 {name=l905 lab=vin}
C {lab_pin.sym} 4020 0 0 1 {name=l906 lab=vin}
C {lab_pin.sym} 3980 0 0 0 {name=l907 lab=vgp}
C {lab_pin.sym} 4020 30 0 1 {name=l908 lab=kick}
C {sky130_fd_pr/nfet_01v8.sym} 4000 400 0 0 {name=M39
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
C {lab_pin.sym} 4020 370 0 1 {name=l909 lab=kick}
C {lab_pin.sym} 4020 400 0 1 {name=l910 lab=gnd}
C {lab_pin.sym} 3980 400 0 0 {name=l911 lab=enb}
C {lab_pin.sym} 4020 430 0 1 {name=l912 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 4200 200 0 0 {name=M40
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
C {lab_pin.sym} 4220 170 0 1 {name=l913 lab=ilim_gate}
C {lab_pin.sym} 4220 200 0 1 {name=l914 lab=gnd}
C {lab_pin.sym} 4180 200 0 0 {name=l915 lab=kick}
C {lab_pin.sym} 4220 230 0 1 {name=l916 lab=kick_source}
C {sky130_fd_pr/nfet_01v8.sym} 4200 400 0 0 {name=M41
W=16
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
C {lab_pin.sym} 4220 370 0 1 {name=l917 lab=kick_source}
C {lab_pin.sym} 4220 400 0 1 {name=l918 lab=gnd}
C {lab_pin.sym} 4180 400 0 0 {name=l919 lab=vgn}
C {lab_pin.sym} 4220 430 0 1 {name=l920 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 4200 600 0 0 {name=M42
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
C {lab_pin.sym} 4220 570 0 1 {name=l921 lab=ilim_sum}
C {lab_pin.sym} 4220 600 0 1 {name=l922 lab=gnd}
C {lab_pin.sym} 4180 600 0 0 {name=l923 lab=enb}
C {lab_pin.sym} 4220 630 0 1 {name=l924 lab=gnd}
C {parax_cap.sym} 2160 1210 0 0 {name=C38 gnd=gnd value=3f m=1}
C {lab_pin.sym} 2160 1200 0 0 {name=l925 lab=kick}
C {parax_cap.sym} 2220 1210 0 0 {name=C39 gnd=gnd value=3f m=1}
C {lab_pin.sym} 2220 1200 0 0 {name=l926 lab=kick_source}
