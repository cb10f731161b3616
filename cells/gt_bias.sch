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
mult=8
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
T {8x sunk from the vbp diode: slow-end current, P side} 240 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=MKQ
L=2
W=4
nf=1
mult=4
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
T {4x to the pmos side: a stiffer kq line for the tails} 540 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 150 0 0 {name=MKR
L=1
W=16
nf=1
mult=4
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
T {kq diode at four units, so the tails see a line with a pole near 25 MHz} 840 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 150 0 0 {name=MKN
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
C {devices/lab_pin.sym} 1080 150 0 0 {name=l52 lab=kq}
C {devices/lab_pin.sym} 1120 120 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1120 180 0 0 {name=l54 lab=vbn}
C {devices/lab_pin.sym} 1120 150 0 0 {name=l55 lab=vdd}
T {6x into the vbn diode: slow-end current, N side} 1140 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MDN
L=0.25
W=6
nf=2
mult=3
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
T {three times a quarter of MSN, same 3 um fingers: three times the current keeps vbn pole over three times the crossover} 240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=MDP
L=0.25
W=18
nf=2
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
C {devices/lab_pin.sym} 480 400 0 0 {name=l84 lab=vbp}
C {devices/lab_pin.sym} 520 370 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 520 430 0 0 {name=l86 lab=vbp}
C {devices/lab_pin.sym} 520 400 0 0 {name=l87 lab=vdd}
T {four times a quarter of MSP, same 9 um fingers: four times the current keeps vbp pole over three times the crossover} 540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=CB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 0 {name=l88 lab=nb}
C {devices/lab_pin.sym} 800 430 0 0 {name=l89 lab=vss}
T {about 0.2 pF: dominant pole at nb; without it the reference relaxes at tt, -40 C and ss, 85 C} 830 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 650 0 0 {name=MO4
L=1
W=16
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 650 0 0 {name=l91 lab=nc}
C {devices/lab_pin.sym} 220 620 0 0 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 220 680 0 0 {name=l93 lab=t3}
C {devices/lab_pin.sym} 220 650 0 0 {name=l94 lab=vdd}
T {8x copy of the poly reference into the tap string: with eight strings in parallel the taps settle in about 6 ns after the pairs kick them} 240 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 650 0 0 {name=RT3
W=0.35
L=19
model=res_high_po
spiceprefix=X
mult=8}
C {devices/lab_pin.sym} 500 620 0 0 {name=l95 lab=t3}
C {devices/lab_pin.sym} 500 680 0 0 {name=l96 lab=t2}
C {devices/lab_pin.sym} 480 650 0 0 {name=l97 lab=vss}
T {RT1 to RT3: t1, t2, t3 near 0.49, 0.80 and 1.14 V at every corner} 530 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 650 0 0 {name=RT2
W=0.35
L=17
model=res_high_po
spiceprefix=X
mult=8}
C {devices/lab_pin.sym} 800 620 0 0 {name=l98 lab=t2}
C {devices/lab_pin.sym} 800 680 0 0 {name=l99 lab=t1}
C {devices/lab_pin.sym} 780 650 0 0 {name=l100 lab=vss}
T {tap string} 830 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 650 0 0 {name=RT1
W=0.35
L=28
model=res_high_po
spiceprefix=X
mult=8}
C {devices/lab_pin.sym} 1100 620 0 0 {name=l101 lab=t1}
C {devices/lab_pin.sym} 1100 680 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 1080 650 0 0 {name=l103 lab=vss}
T {tap string} 1130 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 650 0 0 {name=MT1N
L=1
W=16
nf=1
mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 650 0 0 {name=l104 lab=kq}
C {devices/lab_pin.sym} 1420 620 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1420 680 0 0 {name=l106 lab=s1n}
C {devices/lab_pin.sym} 1420 650 0 0 {name=l107 lab=vdd}
T {12x tail, N side: first segment, three times the P side for the vbn diode} 1440 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 650 0 0 {name=MP1N
L=1
W=16
nf=1
mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 650 0 0 {name=l108 lab=vctrl}
C {devices/lab_pin.sym} 1720 620 0 0 {name=l109 lab=s1n}
C {devices/lab_pin.sym} 1720 680 0 0 {name=l110 lab=vbn}
C {devices/lab_pin.sym} 1720 650 0 0 {name=l111 lab=vdd}
T {W 144: steers over about 0.3 V around t1} 1740 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 650 0 0 {name=MP1X
L=1
W=16
nf=1
mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 650 0 0 {name=l112 lab=t1}
C {devices/lab_pin.sym} 2020 620 0 0 {name=l113 lab=s1n}
C {devices/lab_pin.sym} 2020 680 0 0 {name=l114 lab=vss}
C {devices/lab_pin.sym} 2020 650 0 0 {name=l115 lab=vdd}
T {as MP1N} 2040 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 650 0 0 {name=MT2N
L=1
W=24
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
C {devices/lab_pin.sym} 2280 650 0 0 {name=l116 lab=kq}
C {devices/lab_pin.sym} 2320 620 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 2320 680 0 0 {name=l118 lab=s2n}
C {devices/lab_pin.sym} 2320 650 0 0 {name=l119 lab=vdd}
T {4.5x tail: second segment} 2340 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 650 0 0 {name=MP2N
L=1
W=15
nf=1
mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2580 650 0 0 {name=l120 lab=vctrl}
C {devices/lab_pin.sym} 2620 620 0 0 {name=l121 lab=s2n}
C {devices/lab_pin.sym} 2620 680 0 0 {name=l122 lab=vbn}
C {devices/lab_pin.sym} 2620 650 0 0 {name=l123 lab=vdd}
T {W 135: a little wider in vctrl than the first pair} 2640 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 650 0 0 {name=MP2X
L=1
W=15
nf=1
mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2880 650 0 0 {name=l124 lab=t2}
C {devices/lab_pin.sym} 2920 620 0 0 {name=l125 lab=s2n}
C {devices/lab_pin.sym} 2920 680 0 0 {name=l126 lab=vss}
C {devices/lab_pin.sym} 2920 650 0 0 {name=l127 lab=vdd}
T {as MP2N} 2940 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=MT3N
L=2
W=3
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
C {devices/lab_pin.sym} 180 900 0 0 {name=l128 lab=iclamp}
C {devices/lab_pin.sym} 220 870 0 0 {name=l129 lab=s3n}
C {devices/lab_pin.sym} 220 930 0 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} 220 900 0 0 {name=l131 lab=vss}
T {0.75x tail: last segment; nmos, as t3 leaves no room for a pmos tail at 1.62 V} 240 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 900 0 0 {name=MN3N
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 480 900 0 0 {name=l132 lab=t3}
C {devices/lab_pin.sym} 520 870 0 0 {name=l133 lab=cpn}
C {devices/lab_pin.sym} 520 930 0 0 {name=l134 lab=s3n}
C {devices/lab_pin.sym} 520 900 0 0 {name=l135 lab=vss}
T {W 3: passes the tail while vctrl is under t3, over about 0.3 V} 540 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 900 0 0 {name=MN3X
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 780 900 0 0 {name=l136 lab=vctrl}
C {devices/lab_pin.sym} 820 870 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 820 930 0 0 {name=l138 lab=s3n}
C {devices/lab_pin.sym} 820 900 0 0 {name=l139 lab=vss}
T {as MN3N} 840 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 900 0 0 {name=MT1P
L=1
W=16
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 900 0 0 {name=l140 lab=kq}
C {devices/lab_pin.sym} 1120 870 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 1120 930 0 0 {name=l142 lab=s1p}
C {devices/lab_pin.sym} 1120 900 0 0 {name=l143 lab=vdd}
T {16x tail, P side: first segment, four times the old unit so that cn runs at the vbp diode current} 1140 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 900 0 0 {name=MP1P
L=1
W=16
nf=1
mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l144 lab=vctrl}
C {devices/lab_pin.sym} 1420 870 0 0 {name=l145 lab=s1p}
C {devices/lab_pin.sym} 1420 930 0 0 {name=l146 lab=cn}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l147 lab=vdd}
T {W 192: steers over about 0.3 V around t1} 1440 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 900 0 0 {name=MP1Y
L=1
W=16
nf=1
mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 900 0 0 {name=l148 lab=t1}
C {devices/lab_pin.sym} 1720 870 0 0 {name=l149 lab=s1p}
C {devices/lab_pin.sym} 1720 930 0 0 {name=l150 lab=vss}
C {devices/lab_pin.sym} 1720 900 0 0 {name=l151 lab=vdd}
T {as MP1P} 1740 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 900 0 0 {name=MT2P
L=1
W=24
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l152 lab=kq}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l154 lab=s2p}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l155 lab=vdd}
T {6x tail, P side: second segment} 2040 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 900 0 0 {name=MP2P
L=1
W=15
nf=1
mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 900 0 0 {name=l156 lab=vctrl}
C {devices/lab_pin.sym} 2320 870 0 0 {name=l157 lab=s2p}
C {devices/lab_pin.sym} 2320 930 0 0 {name=l158 lab=cn}
C {devices/lab_pin.sym} 2320 900 0 0 {name=l159 lab=vdd}
T {W 180: a little wider in vctrl than the first pair} 2340 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 900 0 0 {name=MP2Y
L=1
W=15
nf=1
mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2580 900 0 0 {name=l160 lab=t2}
C {devices/lab_pin.sym} 2620 870 0 0 {name=l161 lab=s2p}
C {devices/lab_pin.sym} 2620 930 0 0 {name=l162 lab=vss}
C {devices/lab_pin.sym} 2620 900 0 0 {name=l163 lab=vdd}
T {as MP2P} 2640 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 900 0 0 {name=MT3P
L=2
W=3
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
C {devices/lab_pin.sym} 2880 900 0 0 {name=l164 lab=iclamp}
C {devices/lab_pin.sym} 2920 870 0 0 {name=l165 lab=s3p}
C {devices/lab_pin.sym} 2920 930 0 0 {name=l166 lab=vss}
C {devices/lab_pin.sym} 2920 900 0 0 {name=l167 lab=vss}
T {0.75x tail: last segment; nmos, as t3 leaves no room for a pmos tail at 1.62 V} 2940 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1150 0 0 {name=MN3P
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 1150 0 0 {name=l168 lab=t3}
C {devices/lab_pin.sym} 220 1120 0 0 {name=l169 lab=cpp}
C {devices/lab_pin.sym} 220 1180 0 0 {name=l170 lab=s3p}
C {devices/lab_pin.sym} 220 1150 0 0 {name=l171 lab=vss}
T {W 3: passes the tail while vctrl is under t3, over about 0.3 V} 240 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1150 0 0 {name=MN3Y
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 480 1150 0 0 {name=l172 lab=vctrl}
C {devices/lab_pin.sym} 520 1120 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 520 1180 0 0 {name=l174 lab=s3p}
C {devices/lab_pin.sym} 520 1150 0 0 {name=l175 lab=vss}
T {as MN3P} 540 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1150 0 0 {name=MVD
L=1
W=16
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 780 1150 0 0 {name=l176 lab=cn}
C {devices/lab_pin.sym} 820 1120 0 0 {name=l177 lab=cn}
C {devices/lab_pin.sym} 820 1180 0 0 {name=l178 lab=vss}
C {devices/lab_pin.sym} 820 1150 0 0 {name=l179 lab=vss}
T {lvt diode at four units: its gm puts cn near 150 MHz, clear of the vbp pole} 840 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1150 0 0 {name=MVP
L=1
W=16
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 1150 0 0 {name=l180 lab=cn}
C {devices/lab_pin.sym} 1120 1120 0 0 {name=l181 lab=vbp}
C {devices/lab_pin.sym} 1120 1180 0 0 {name=l182 lab=vss}
C {devices/lab_pin.sym} 1120 1150 0 0 {name=l183 lab=vss}
T {1:1 out of MVD into the vbp diode} 1140 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1150 0 0 {name=MCP
L=2
W=8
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
C {devices/lab_pin.sym} 1380 1150 0 0 {name=l184 lab=cpn}
C {devices/lab_pin.sym} 1420 1120 0 0 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 1420 1180 0 0 {name=l186 lab=cpn}
C {devices/lab_pin.sym} 1420 1150 0 0 {name=l187 lab=vdd}
T {W 8 L 2: N-side diode for the last segment; L 2 keeps the copy's drain-voltage error small} 1440 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1150 0 0 {name=MCN
L=2
W=8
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
C {devices/lab_pin.sym} 1680 1150 0 0 {name=l188 lab=cpn}
C {devices/lab_pin.sym} 1720 1120 0 0 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 1720 1180 0 0 {name=l190 lab=vbn}
C {devices/lab_pin.sym} 1720 1150 0 0 {name=l191 lab=vdd}
T {3x into the vbn diode, to match it} 1740 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1150 0 0 {name=MCQ
L=2
W=8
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
C {devices/lab_pin.sym} 1980 1150 0 0 {name=l192 lab=cpp}
C {devices/lab_pin.sym} 2020 1120 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 2020 1180 0 0 {name=l194 lab=cpp}
C {devices/lab_pin.sym} 2020 1150 0 0 {name=l195 lab=vdd}
T {as MCP, for the P side; sits high, so MN3P never conducts backwards} 2040 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 1150 0 0 {name=MCR
L=2
W=8
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 1150 0 0 {name=l196 lab=cpp}
C {devices/lab_pin.sym} 2320 1120 0 0 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 2320 1180 0 0 {name=l198 lab=cn}
C {devices/lab_pin.sym} 2320 1150 0 0 {name=l199 lab=vdd}
T {4x into cn, to match MVD} 2340 1100 0 0 0.2 0.2 {}
