v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -360 0 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} -600 -320 0 0 {name=p2 lab=iclamp}
C {devices/iopin.sym} -600 -280 0 0 {name=p3 lab=vbp}
C {devices/iopin.sym} -600 -240 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -600 -200 0 0 {name=p5 lab=ibias}
C {devices/iopin.sym} -600 -160 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -600 -120 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=MR3
L=1
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l1 lab=nc}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l3 lab=nb}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l4 lab=vdd}
T {lvt mirror: leaves 0.2 V on MR3 at ss, 1.62 V, -40 C} 240 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -100 0 0 {name=MR4
L=1
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l5 lab=nc}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l7 lab=nc}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l8 lab=vdd}
T {as MR3} 540 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MR1
L=2
W=24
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
C {devices/lab_pin.sym} 780 -100 0 0 {name=l9 lab=na}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l10 lab=nb}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l12 lab=vss}
T {W 24 L 2: Vgs near its zero-TC density at 18 uA} 840 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -100 0 0 {name=MR2
L=0.5
W=32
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
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l13 lab=nb}
C {devices/lab_pin.sym} 1120 -130 0 0 {name=l14 lab=nc}
C {devices/lab_pin.sym} 1120 -70 0 0 {name=l15 lab=na}
C {devices/lab_pin.sym} 1120 -100 0 0 {name=l16 lab=vss}
T {wide lvt follower keeps nb below vdd - 0.2 V} 1140 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -100 0 0 {name=RREF
W=0.35
L=37
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -130 0 0 {name=l17 lab=na}
C {devices/lab_pin.sym} 1400 -70 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l19 lab=vss}
T {37 k: sets 18 uA at tt} 1430 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -100 0 0 {name=MS1
L=8
W=0.42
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
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 1720 -130 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1720 -70 0 0 {name=l22 lab=ns}
C {devices/lab_pin.sym} 1720 -100 0 0 {name=l23 lab=vdd}
T {weak pull-up, about 1 uA} 1740 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=MS2
L=0.5
W=4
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
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l24 lab=na}
C {devices/lab_pin.sym} 2020 -130 0 0 {name=l25 lab=ns}
C {devices/lab_pin.sym} 2020 -70 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 2020 -100 0 0 {name=l27 lab=vss}
T {W 4 L 0.5: holds ns near vss once na is up, so MS3 is off at ff, 85 C too} 2040 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -100 0 0 {name=MS3
L=10
W=0.42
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
C {devices/lab_pin.sym} 2280 -100 0 0 {name=l28 lab=ns}
C {devices/lab_pin.sym} 2320 -130 0 0 {name=l29 lab=nc}
C {devices/lab_pin.sym} 2320 -70 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 2320 -100 0 0 {name=l31 lab=vss}
T {L 10: kick small enough not to pull nc below the mirror's operating point} 2340 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -100 0 0 {name=MO3
L=1
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2580 -100 0 0 {name=l32 lab=nc}
C {devices/lab_pin.sym} 2620 -130 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 2620 -70 0 0 {name=l34 lab=ibias}
C {devices/lab_pin.sym} 2620 -100 0 0 {name=l35 lab=vdd}
T {1x into the pump's diode} 2640 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -100 0 0 {name=MKD
L=2
W=4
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
C {devices/lab_pin.sym} 2880 -100 0 0 {name=l36 lab=iclamp}
C {devices/lab_pin.sym} 2920 -130 0 0 {name=l37 lab=iclamp}
C {devices/lab_pin.sym} 2920 -70 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 2920 -100 0 0 {name=l39 lab=vss}
T {input diode for the clamp reference's unit current; L 2 for every copy below} 2940 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=MKP
L=2
W=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 150 0 0 {name=l40 lab=iclamp}
C {devices/lab_pin.sym} 220 120 0 0 {name=l41 lab=vbp}
C {devices/lab_pin.sym} 220 180 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 220 150 0 0 {name=l43 lab=vss}
T {2x sunk from the vbp diode: slow-end current, P side} 240 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=MKQ
L=2
W=4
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
C {devices/lab_pin.sym} 480 150 0 0 {name=l44 lab=iclamp}
C {devices/lab_pin.sym} 520 120 0 0 {name=l45 lab=kq}
C {devices/lab_pin.sym} 520 180 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 520 150 0 0 {name=l47 lab=vss}
T {1x to the pmos side} 540 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 150 0 0 {name=MKR
L=1
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 780 150 0 0 {name=l48 lab=kq}
C {devices/lab_pin.sym} 820 120 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 820 180 0 0 {name=l50 lab=kq}
C {devices/lab_pin.sym} 820 150 0 0 {name=l51 lab=vdd}
T {turns the unit current into a pmos gate line for the N side and the limiters} 840 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 150 0 0 {name=MKN
L=1
W=16
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 150 0 0 {name=l52 lab=kq}
C {devices/lab_pin.sym} 1120 120 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1120 180 0 0 {name=l54 lab=vbn}
C {devices/lab_pin.sym} 1120 150 0 0 {name=l55 lab=vdd}
T {2x into the vbn diode: slow-end current, N side} 1140 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 150 0 0 {name=MLA
L=1
W=16
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l56 lab=kq}
C {devices/lab_pin.sym} 1420 120 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1420 180 0 0 {name=l58 lab=la}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l59 lab=vdd}
T {6x limiter: fast-end current 4 times the slow end's} 1440 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 150 0 0 {name=MLB
L=1
W=16
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 150 0 0 {name=l60 lab=kq}
C {devices/lab_pin.sym} 1720 120 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1720 180 0 0 {name=l62 lab=lb}
C {devices/lab_pin.sym} 1720 150 0 0 {name=l63 lab=vdd}
T {as MLA, for the P side} 1740 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 150 0 0 {name=MCA
L=1
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 150 0 0 {name=l64 lab=vctrl}
C {devices/lab_pin.sym} 2020 120 0 0 {name=l65 lab=la}
C {devices/lab_pin.sym} 2020 180 0 0 {name=l66 lab=vbn}
C {devices/lab_pin.sym} 2020 150 0 0 {name=l67 lab=vdd}
T {W 10: reaches its limiter by vctrl 0.3 V at ss, 1.62 V, -40 C; off near vdd - 0.5 V} 2040 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 150 0 0 {name=MCB
L=1
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 150 0 0 {name=l68 lab=vctrl}
C {devices/lab_pin.sym} 2320 120 0 0 {name=l69 lab=lb}
C {devices/lab_pin.sym} 2320 180 0 0 {name=l70 lab=vd}
C {devices/lab_pin.sym} 2320 150 0 0 {name=l71 lab=vdd}
T {copy of MCA for the P side, so no mirror sits between the rails} 2340 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 150 0 0 {name=MVD
L=1
W=8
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
C {devices/lab_pin.sym} 2580 150 0 0 {name=l72 lab=vd}
C {devices/lab_pin.sym} 2620 120 0 0 {name=l73 lab=vd}
C {devices/lab_pin.sym} 2620 180 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 2620 150 0 0 {name=l75 lab=vss}
T {W 8 L 1: diode for up to six units} 2640 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 150 0 0 {name=MVP
L=1
W=8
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
C {devices/lab_pin.sym} 2880 150 0 0 {name=l76 lab=vd}
C {devices/lab_pin.sym} 2920 120 0 0 {name=l77 lab=vbp}
C {devices/lab_pin.sym} 2920 180 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 2920 150 0 0 {name=l79 lab=vss}
T {L 1 copy of MCB's current out of the vbp diode} 2940 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MDN
L=0.25
W=6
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
C {devices/lab_pin.sym} 180 400 0 0 {name=l80 lab=vbn}
C {devices/lab_pin.sym} 220 370 0 0 {name=l81 lab=vbn}
C {devices/lab_pin.sym} 220 430 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 220 400 0 0 {name=l83 lab=vss}
T {a quarter of MSN, same 3 um fingers} 240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=MDP
L=0.25
W=18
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
C {devices/lab_pin.sym} 480 400 0 0 {name=l84 lab=vbp}
C {devices/lab_pin.sym} 520 370 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 520 430 0 0 {name=l86 lab=vbp}
C {devices/lab_pin.sym} 520 400 0 0 {name=l87 lab=vdd}
T {a quarter of MSP, same 9 um fingers} 540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=CB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 0 {name=l88 lab=nb}
C {devices/lab_pin.sym} 800 430 0 0 {name=l89 lab=vss}
T {about 0.2 pF: dominant pole at nb; without it the reference relaxes at tt, -40 C and ss, 85 C} 830 350 0 0 0.2 0.2 {}
