v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense: M1, N_lim 29.5: W = W_pass / N_lim, L = L_pass, 16 fingers as wide as the pass device's, its gate on sense_gate} -40 -360 0 0 0.2 0.2 {}
T {cascode: M2 is 128 units of M3, so the sense drain sits at vout at the trip} -40 -340 0 0 0.2 0.2 {}
T {M2, M3: own wells on their sources, for the headroom of M6 at ss, -40 C and 1.6 V} -40 -320 0 0 0.2 0.2 {}
T {M3: one unit from vout, at the current of M6} -40 -300 0 0 0.2 0.2 {}
T {reference: M4 and M11 to M17, eight units of M5 in series on R1} 360 -360 0 0 0.2 0.2 {}
T {trip sink: M5, 72 units on R2, and the folding part M19, 56 units on R4} 360 -340 0 0 0.2 0.2 {}
T {The stack runs eight times denser than M5, so R2 holds ilim R1 plus a PTAT dVgs that} 360 -320 0 0 0.2 0.2 {}
T {balances the CTAT part of ilim over temperature.} 360 -305 0 0 0.2 0.2 {}
T {trip: N_lim x 128 x ilim, about 3.8 mA at ilim 1.0 uA} 360 -285 0 0 0.2 0.2 {}
T {M6 on R3: one unit of M5 and of R2, biases M3} 360 -265 0 0 0.2 0.2 {}
T {excess diode and its copy: gain 1} 760 -360 0 0 0.2 0.2 {}
T {pull-up mirror: gain 4, 1 uA at 0.25 uA of excess} 760 -340 0 0 0.2 0.2 {}
T {foldback} 1760 -360 0 0 0.3 0.3 {}
T {Below about 0.6 V at vout the cascode M20 starves M19, so the trip falls to 72/128 of its value.} 1760 -330 0 0 0.2 0.2 {}
T {The sense drain cannot follow vout below the Vsg of M2, and the sense then reads 1/37 to 1/43,} 1760 -315 0 0 0.2 0.2 {}
T {so a short would otherwise settle at 1.3 to 1.45 times the trip, and more at -40 C with res low.} 1760 -300 0 0 0.2 0.2 {}
T {M20: lvt, W 14 L 0.5, 56 uA at a Vgs low enough to hold the fold at the trip with vout at 1.2 V} 1760 -280 0 0 0.2 0.2 {}
T {bound of the pull-up} 1760 -250 0 0 0.3 0.3 {}
T {M18: one unit at the stack's gate without its resistor, 18 to 22 uA, so the pull-up stays} 1760 -220 0 0 0.2 0.2 {}
T {under 90 uA and carries nothing while ilim is not up.} 1760 -205 0 0 0.2 0.2 {}
T {sense enable} 2360 -360 0 0 0.3 0.3 {}
T {M24: probe of one pass finger, 1/472; M25: five units of M35 hold its drain at vout} 2360 -330 0 0 0.2 0.2 {}
T {M26 on R5: five units of M5, and M37 on R7 half a unit more while the sense is off (M38), so the} 2360 -315 0 0 0.2 0.2 {}
T {sense turns on above about 2.7 mA and off below about 2.45 mA at tt, clear of the 2 mA load} 2360 -307 0 0 0.2 0.2 {}
T {Cprobe: 1.9 pF on probe_out, so the gate charge that the sense takes as it turns on, which} 2360 -225 0 0 0.2 0.2 {}
T {dips the pass current for a few hundred ns, cannot turn it off again} 2360 -215 0 0 0.2 0.2 {}
T {M35, M36 on R6: the probe's own cascode bias as M3 and M6, since the sense's turn-on kicks cascode_gate} 2360 -240 0 0 0.2 0.2 {}
T {M31, M32: vout_low is high while vout is under the Vt of M31, in a short and on wake-up} 2360 -300 0 0 0.2 0.2 {}
T {M27 to M30: NOR of probe_out and vout_low, then an inverter: enable} 2360 -285 0 0 0.2 0.2 {}
T {M22: lvt switch from gate to the sense's gate, on with 0.8 V or more of gate drive at the trip; M23 holds it at vin when off,} 2360 -270 0 0 0.2 0.2 {}
T {so the sense carries nothing to ground at 2 mA} 2360 -255 0 0 0.2 0.2 {}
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
C {lab_pin.sym} -20 -160 0 0 {name=l3 lab=sense_gate}
C {lab_pin.sym} 20 -130 0 1 {name=l4 lab=drain}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=M2
W=4
L=1
nf=1
mult=128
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
mult=72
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
mult=72}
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
C {lab_pin.sym} 1420 -10 0 1 {name=l69 lab=pull_source}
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
C {sky130_fd_pr/nfet_01v8.sym} 1800 -160 0 0 {name=M18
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
C {lab_pin.sym} 1820 -190 0 1 {name=l901 lab=pull_source}
C {lab_pin.sym} 1820 -160 0 1 {name=l902 lab=gnd}
C {lab_pin.sym} 1780 -160 0 0 {name=l903 lab=ilim}
C {lab_pin.sym} 1820 -130 0 1 {name=l904 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 80 0 0 {name=M19
W=2
L=0.5
nf=1
mult=56
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 50 0 1 {name=l905 lab=fold_drain}
C {lab_pin.sym} 1820 80 0 1 {name=l906 lab=gnd}
C {lab_pin.sym} 1780 80 0 0 {name=l907 lab=ilim}
C {lab_pin.sym} 1820 110 0 1 {name=l908 lab=fold_source}
C {sky130_fd_pr/res_high_po.sym} 1800 300 0 0 {name=R4
W=0.35
L=174.6
model=res_high_po
spiceprefix=X
mult=56}
C {lab_pin.sym} 1800 270 0 0 {name=l909 lab=fold_source}
C {lab_pin.sym} 1780 300 0 0 {name=l910 lab=gnd}
C {lab_pin.sym} 1800 330 0 0 {name=l911 lab=gnd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -160 0 0 {name=M20
W=14
L=0.5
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
C {lab_pin.sym} 2020 -190 0 1 {name=l912 lab=compare}
C {lab_pin.sym} 2020 -160 0 1 {name=l913 lab=gnd}
C {lab_pin.sym} 1980 -160 0 0 {name=l914 lab=vout}
C {lab_pin.sym} 2020 -130 0 1 {name=l915 lab=fold_drain}
C {parax_cap.sym} 660 600 0 0 {name=C12 gnd=gnd value=3f m=1}
C {lab_pin.sym} 660 590 0 0 {name=l916 lab=pull_source}
C {parax_cap.sym} 720 600 0 0 {name=C13 gnd=gnd value=4f m=1}
C {lab_pin.sym} 720 590 0 0 {name=l917 lab=fold_drain}
C {parax_cap.sym} 780 600 0 0 {name=C14 gnd=gnd value=4f m=1}
C {lab_pin.sym} 780 590 0 0 {name=l918 lab=fold_source}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 80 0 0 {name=M22
W=2
L=0.15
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
C {lab_pin.sym} 2420 50 0 1 {name=l905 lab=sense_gate}
C {lab_pin.sym} 2420 80 0 1 {name=l906 lab=gnd}
C {lab_pin.sym} 2380 80 0 0 {name=l907 lab=enable}
C {lab_pin.sym} 2420 110 0 1 {name=l908 lab=gate}
C {sky130_fd_pr/pfet_01v8.sym} 2400 320 0 0 {name=M23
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
C {lab_pin.sym} 2420 290 0 1 {name=l909 lab=vin}
C {lab_pin.sym} 2420 320 0 1 {name=l910 lab=vin}
C {lab_pin.sym} 2380 320 0 0 {name=l911 lab=enable}
C {lab_pin.sym} 2420 350 0 1 {name=l912 lab=sense_gate}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -160 0 0 {name=M24
W=4.428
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
C {lab_pin.sym} 2820 -190 0 1 {name=l913 lab=vin}
C {lab_pin.sym} 2820 -160 0 1 {name=l914 lab=vin}
C {lab_pin.sym} 2780 -160 0 0 {name=l915 lab=gate}
C {lab_pin.sym} 2820 -130 0 1 {name=l916 lab=probe_drain}
C {sky130_fd_pr/pfet_01v8.sym} 2800 80 0 0 {name=M25
W=20
L=1
nf=5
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
C {lab_pin.sym} 2820 50 0 1 {name=l917 lab=probe_drain}
C {lab_pin.sym} 2820 80 0 1 {name=l918 lab=probe_drain}
C {lab_pin.sym} 2780 80 0 0 {name=l919 lab=probe_cascode_gate}
C {lab_pin.sym} 2820 110 0 1 {name=l920 lab=probe_out}
C {sky130_fd_pr/nfet_01v8.sym} 2800 320 0 0 {name=M26
W=2
L=0.5
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 290 0 1 {name=l921 lab=probe_out}
C {lab_pin.sym} 2820 320 0 1 {name=l922 lab=gnd}
C {lab_pin.sym} 2780 320 0 0 {name=l923 lab=ilim}
C {lab_pin.sym} 2820 350 0 1 {name=l924 lab=probe_source}
C {sky130_fd_pr/res_high_po.sym} 2800 560 0 0 {name=R5
W=0.35
L=174.6
model=res_high_po
spiceprefix=X
mult=5}
C {lab_pin.sym} 2800 530 0 0 {name=l925 lab=probe_source}
C {lab_pin.sym} 2780 560 0 0 {name=l926 lab=gnd}
C {lab_pin.sym} 2800 590 0 0 {name=l927 lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -160 0 0 {name=M27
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
C {lab_pin.sym} 3220 -190 0 1 {name=l928 lab=vin}
C {lab_pin.sym} 3220 -160 0 1 {name=l929 lab=vin}
C {lab_pin.sym} 3180 -160 0 0 {name=l930 lab=probe_out}
C {lab_pin.sym} 3220 -130 0 1 {name=l931 lab=nor_mid}
C {sky130_fd_pr/pfet_01v8.sym} 3200 80 0 0 {name=M28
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
C {lab_pin.sym} 3220 50 0 1 {name=l932 lab=nor_mid}
C {lab_pin.sym} 3220 80 0 1 {name=l933 lab=vin}
C {lab_pin.sym} 3180 80 0 0 {name=l934 lab=vout_low}
C {lab_pin.sym} 3220 110 0 1 {name=l935 lab=enable_bar}
C {sky130_fd_pr/nfet_01v8.sym} 3200 320 0 0 {name=M29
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
C {lab_pin.sym} 3220 290 0 1 {name=l936 lab=enable_bar}
C {lab_pin.sym} 3220 320 0 1 {name=l937 lab=gnd}
C {lab_pin.sym} 3180 320 0 0 {name=l938 lab=probe_out}
C {lab_pin.sym} 3220 350 0 1 {name=l939 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 560 0 0 {name=M30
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
C {lab_pin.sym} 3220 530 0 1 {name=l940 lab=enable_bar}
C {lab_pin.sym} 3220 560 0 1 {name=l941 lab=gnd}
C {lab_pin.sym} 3180 560 0 0 {name=l942 lab=vout_low}
C {lab_pin.sym} 3220 590 0 1 {name=l943 lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -160 0 0 {name=M33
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3620 -190 0 1 {name=l944 lab=vin}
C {lab_pin.sym} 3620 -160 0 1 {name=l945 lab=vin}
C {lab_pin.sym} 3580 -160 0 0 {name=l946 lab=enable_bar}
C {lab_pin.sym} 3620 -130 0 1 {name=l947 lab=enable}
C {sky130_fd_pr/nfet_01v8.sym} 3600 80 0 0 {name=M34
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
C {lab_pin.sym} 3620 50 0 1 {name=l948 lab=enable}
C {lab_pin.sym} 3620 80 0 1 {name=l949 lab=gnd}
C {lab_pin.sym} 3580 80 0 0 {name=l950 lab=enable_bar}
C {lab_pin.sym} 3620 110 0 1 {name=l951 lab=gnd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 320 0 0 {name=M31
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3620 290 0 1 {name=l952 lab=vout_low}
C {lab_pin.sym} 3620 320 0 1 {name=l953 lab=gnd}
C {lab_pin.sym} 3580 320 0 0 {name=l954 lab=vout}
C {lab_pin.sym} 3620 350 0 1 {name=l955 lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 3600 560 0 0 {name=M32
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
C {lab_pin.sym} 3620 530 0 1 {name=l956 lab=vin}
C {lab_pin.sym} 3620 560 0 1 {name=l957 lab=vin}
C {lab_pin.sym} 3580 560 0 0 {name=l958 lab=gnd}
C {lab_pin.sym} 3620 590 0 1 {name=l959 lab=vout_low}
C {parax_cap.sym} 840 600 0 0 {name=C15 gnd=gnd value=8f m=1}
C {lab_pin.sym} 840 590 0 0 {name=l960 lab=sense_gate}
C {parax_cap.sym} 900 600 0 0 {name=C16 gnd=gnd value=3f m=1}
C {lab_pin.sym} 900 590 0 0 {name=l961 lab=probe_drain}
C {parax_cap.sym} 960 600 0 0 {name=C17 gnd=gnd value=4f m=1}
C {lab_pin.sym} 960 590 0 0 {name=l962 lab=probe_out}
C {parax_cap.sym} 1020 600 0 0 {name=C18 gnd=gnd value=2f m=1}
C {lab_pin.sym} 1020 590 0 0 {name=l963 lab=probe_source}
C {parax_cap.sym} 1080 600 0 0 {name=C19 gnd=gnd value=3f m=1}
C {lab_pin.sym} 1080 590 0 0 {name=l964 lab=enable}
C {parax_cap.sym} 1140 600 0 0 {name=C20 gnd=gnd value=3f m=1}
C {lab_pin.sym} 1140 590 0 0 {name=l965 lab=enable_bar}
C {parax_cap.sym} 1200 600 0 0 {name=C21 gnd=gnd value=2f m=1}
C {lab_pin.sym} 1200 590 0 0 {name=l966 lab=vout_low}
C {parax_cap.sym} 1260 600 0 0 {name=C22 gnd=gnd value=1f m=1}
C {lab_pin.sym} 1260 590 0 0 {name=l967 lab=nor_mid}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -160 0 0 {name=M35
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
C {lab_pin.sym} 4020 -190 0 1 {name=l901 lab=vout}
C {lab_pin.sym} 4020 -160 0 1 {name=l902 lab=vout}
C {lab_pin.sym} 3980 -160 0 0 {name=l903 lab=probe_cascode_gate}
C {lab_pin.sym} 4020 -130 0 1 {name=l904 lab=probe_cascode_gate}
C {sky130_fd_pr/nfet_01v8.sym} 4000 80 0 0 {name=M36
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
C {lab_pin.sym} 4020 50 0 1 {name=l905 lab=probe_cascode_gate}
C {lab_pin.sym} 4020 80 0 1 {name=l906 lab=gnd}
C {lab_pin.sym} 3980 80 0 0 {name=l907 lab=ilim}
C {lab_pin.sym} 4020 110 0 1 {name=l908 lab=probe_bias_source}
C {sky130_fd_pr/res_high_po.sym} 4000 320 0 0 {name=R6
W=0.35
L=174.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4000 290 0 0 {name=l909 lab=probe_bias_source}
C {lab_pin.sym} 3980 320 0 0 {name=l910 lab=gnd}
C {lab_pin.sym} 4000 350 0 0 {name=l911 lab=gnd}
C {parax_cap.sym} 1320 600 0 0 {name=C23 gnd=gnd value=3f m=1}
C {lab_pin.sym} 1320 590 0 0 {name=l912 lab=probe_cascode_gate}
C {parax_cap.sym} 1380 600 0 0 {name=C24 gnd=gnd value=2f m=1}
C {lab_pin.sym} 1380 590 0 0 {name=l913 lab=probe_bias_source}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -160 0 0 {name=M37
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
C {lab_pin.sym} 4420 -190 0 1 {name=l901 lab=hysteresis_drain}
C {lab_pin.sym} 4420 -160 0 1 {name=l902 lab=gnd}
C {lab_pin.sym} 4380 -160 0 0 {name=l903 lab=ilim}
C {lab_pin.sym} 4420 -130 0 1 {name=l904 lab=hysteresis_source}
C {sky130_fd_pr/nfet_01v8.sym} 4400 80 0 0 {name=M38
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4420 50 0 1 {name=l905 lab=probe_out}
C {lab_pin.sym} 4420 80 0 1 {name=l906 lab=gnd}
C {lab_pin.sym} 4380 80 0 0 {name=l907 lab=enable_bar}
C {lab_pin.sym} 4420 110 0 1 {name=l908 lab=hysteresis_drain}
C {sky130_fd_pr/res_high_po.sym} 4400 320 0 0 {name=R7
W=0.35
L=349.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4400 290 0 0 {name=l909 lab=hysteresis_source}
C {lab_pin.sym} 4380 320 0 0 {name=l910 lab=gnd}
C {lab_pin.sym} 4400 350 0 0 {name=l911 lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 80 0 0 {name=Cprobe model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 4600 50 0 0 {name=l912 lab=probe_out}
C {lab_pin.sym} 4600 110 0 0 {name=l913 lab=gnd}
C {parax_cap.sym} 1440 600 0 0 {name=C25 gnd=gnd value=2f m=1}
C {lab_pin.sym} 1440 590 0 0 {name=l914 lab=hysteresis_drain}
C {parax_cap.sym} 1500 600 0 0 {name=C26 gnd=gnd value=2f m=1}
C {lab_pin.sym} 1500 590 0 0 {name=l915 lab=hysteresis_source}
