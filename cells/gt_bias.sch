v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -360 0 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} -600 -320 0 0 {name=p2 lab=vbp}
C {devices/iopin.sym} -600 -280 0 0 {name=p3 lab=vbn}
C {devices/iopin.sym} -600 -240 0 0 {name=p4 lab=ibias}
C {devices/iopin.sym} -600 -200 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -600 -160 0 0 {name=p6 lab=vss}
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
C {devices/lab_pin.sym} 220 -70 0 0 {name=l2 lab=nb}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l3 lab=vdd}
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
C {devices/lab_pin.sym} 520 -70 0 0 {name=l6 lab=nc}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MR1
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
C {devices/lab_pin.sym} 180 60 0 0 {name=l9 lab=na}
C {devices/lab_pin.sym} 220 30 0 0 {name=l10 lab=nb}
C {devices/lab_pin.sym} 220 90 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 220 60 0 0 {name=l12 lab=vss}
T {W 24 L 2: Vgs near its zero-TC density at 18 uA} 240 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 60 0 0 {name=MR2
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
C {devices/lab_pin.sym} 480 60 0 0 {name=l13 lab=nb}
C {devices/lab_pin.sym} 520 30 0 0 {name=l14 lab=nc}
C {devices/lab_pin.sym} 520 90 0 0 {name=l15 lab=na}
C {devices/lab_pin.sym} 520 60 0 0 {name=l16 lab=vss}
T {wide lvt follower keeps nb below vdd - 0.2 V} 540 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 60 0 0 {name=RREF
W=0.35
L=37
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 30 0 0 {name=l17 lab=na}
C {devices/lab_pin.sym} 800 90 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 780 60 0 0 {name=l19 lab=vss}
T {37 k: sets 18 uA at tt} 830 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=MS1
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
C {devices/lab_pin.sym} 180 260 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 220 290 0 0 {name=l21 lab=ns}
C {devices/lab_pin.sym} 220 230 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 220 260 0 0 {name=l23 lab=vdd}
T {weak pull-up, about 1 uA} 240 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 260 0 0 {name=MS2
L=1
W=2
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
C {devices/lab_pin.sym} 480 260 0 0 {name=l24 lab=na}
C {devices/lab_pin.sym} 520 230 0 0 {name=l25 lab=ns}
C {devices/lab_pin.sym} 520 290 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 520 260 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 260 0 0 {name=MS3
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
C {devices/lab_pin.sym} 780 260 0 0 {name=l28 lab=ns}
C {devices/lab_pin.sym} 820 230 0 0 {name=l29 lab=nc}
C {devices/lab_pin.sym} 820 290 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 820 260 0 0 {name=l31 lab=vss}
T {L 10: kick small enough not to pull nc below the mirror's operating point} 840 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -100 0 0 {name=MO1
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
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l32 lab=nc}
C {devices/lab_pin.sym} 1120 -70 0 0 {name=l33 lab=vbn}
C {devices/lab_pin.sym} 1120 -130 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1120 -100 0 0 {name=l35 lab=vdd}
T {slow-end clamp current, 1x} 1140 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -100 0 0 {name=MO2
L=1
W=16
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l36 lab=nc}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l37 lab=nlim}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l39 lab=vdd}
T {3x: limits the control current at the fast end} 1440 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -100 0 0 {name=MO3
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
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l40 lab=nc}
C {devices/lab_pin.sym} 1720 -70 0 0 {name=l41 lab=ibias}
C {devices/lab_pin.sym} 1720 -130 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1720 -100 0 0 {name=l43 lab=vdd}
T {1x into the pump's diode} 1740 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 60 0 0 {name=MC
L=1
W=3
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
C {devices/lab_pin.sym} 1380 60 0 0 {name=l44 lab=vctrl}
C {devices/lab_pin.sym} 1420 90 0 0 {name=l45 lab=vbn}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l46 lab=nlim}
C {devices/lab_pin.sym} 1420 60 0 0 {name=l47 lab=vdd}
T {square law keeps the line delay roughly linear in vctrl} 1440 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 60 0 0 {name=MDN
L=0.25
W=4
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
C {devices/lab_pin.sym} 1980 60 0 0 {name=l48 lab=vbn}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l49 lab=vbn}
C {devices/lab_pin.sym} 2020 90 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 2020 60 0 0 {name=l51 lab=vss}
T {a quarter of MSN, same 2 um fingers} 2040 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 60 0 0 {name=MMN
L=0.25
W=4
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
C {devices/lab_pin.sym} 2280 60 0 0 {name=l52 lab=vbn}
C {devices/lab_pin.sym} 2320 30 0 0 {name=l53 lab=vbp}
C {devices/lab_pin.sym} 2320 90 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 2320 60 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -100 0 0 {name=MDP
L=0.25
W=12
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
C {devices/lab_pin.sym} 2280 -100 0 0 {name=l56 lab=vbp}
C {devices/lab_pin.sym} 2320 -70 0 0 {name=l57 lab=vbp}
C {devices/lab_pin.sym} 2320 -130 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 2320 -100 0 0 {name=l59 lab=vdd}
T {a quarter of MSP, same 6 um fingers} 2340 -150 0 0 0.2 0.2 {}
T {W 2: turns the start-up off once na rises} 540 300 0 0 0.15 0.15 {}
T {copy of the vbn diode into the pmos diode} 2340 100 0 0 0.15 0.15 {}
