v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -360 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -600 -320 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -600 -280 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -600 -240 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -600 -200 0 0 {name=p5 lab=vbp}
C {devices/iopin.sym} -600 -160 0 0 {name=p6 lab=vbn}
C {devices/iopin.sym} -600 -120 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -600 -80 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MSPp
L=0.25
W=108
nf=12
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
C {devices/lab_pin.sym} 180 -100 0 0 {name=l1 lab=vbp}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l3 lab=xpp}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l4 lab=vdd}
T {W 108 nf 12: 6x the vbp diode, a segment's string current is under a sixth of its slow-end current at ff_hot, -40 C} 240 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=MWPp
L=0.15
W=9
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
C {devices/lab_pin.sym} 480 -100 0 0 {name=l5 lab=inp}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l6 lab=xpp}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l7 lab=outp}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l8 lab=vdd}
T {W 9: pull-up switch, twice the nfet} 540 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MWNp
L=0.15
W=4.5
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
C {devices/lab_pin.sym} 780 -100 0 0 {name=l9 lab=inp}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l10 lab=outp}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l11 lab=xnp}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l12 lab=vss}
T {W 4.5: pull-down switch, scaled with the starving pair} 840 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=MSNp
L=0.25
W=36
nf=12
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
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l13 lab=vbn}
C {devices/lab_pin.sym} 1120 -130 0 0 {name=l14 lab=xnp}
C {devices/lab_pin.sym} 1120 -70 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1120 -100 0 0 {name=l16 lab=vss}
T {W 36 nf 12: 6x the vbn diode, about 200 to 1000 uA over the range} 1140 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=MSPn
L=0.25
W=108
nf=12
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
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l17 lab=vbp}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l19 lab=xpn}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l20 lab=vdd}
T {W 108 nf 12: 6x the vbp diode, a segment's string current is under a sixth of its slow-end current at ff_hot, -40 C} 1440 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -100 0 0 {name=MWPn
L=0.15
W=9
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
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l21 lab=inn}
C {devices/lab_pin.sym} 1720 -130 0 0 {name=l22 lab=xpn}
C {devices/lab_pin.sym} 1720 -70 0 0 {name=l23 lab=outn}
C {devices/lab_pin.sym} 1720 -100 0 0 {name=l24 lab=vdd}
T {W 9: pull-up switch, twice the nfet} 1740 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=MWNn
L=0.15
W=4.5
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
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l25 lab=inn}
C {devices/lab_pin.sym} 2020 -130 0 0 {name=l26 lab=outn}
C {devices/lab_pin.sym} 2020 -70 0 0 {name=l27 lab=xnn}
C {devices/lab_pin.sym} 2020 -100 0 0 {name=l28 lab=vss}
T {W 4.5: pull-down switch, scaled with the starving pair} 2040 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -100 0 0 {name=MSNn
L=0.25
W=36
nf=12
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
C {devices/lab_pin.sym} 2280 -100 0 0 {name=l29 lab=vbn}
C {devices/lab_pin.sym} 2320 -130 0 0 {name=l30 lab=xnn}
C {devices/lab_pin.sym} 2320 -70 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2320 -100 0 0 {name=l32 lab=vss}
T {W 36 nf 12: 6x the vbn diode, about 200 to 1000 uA over the range} 2340 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -100 0 0 {name=MSLP
L=0.25
W=13.5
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
C {devices/lab_pin.sym} 2580 -100 0 0 {name=l33 lab=vbp}
C {devices/lab_pin.sym} 2620 -130 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 2620 -70 0 0 {name=l35 lab=lp}
C {devices/lab_pin.sym} 2620 -100 0 0 {name=l36 lab=vdd}
T {W 13.5: an eighth of MSP, so the latch only steers the rails} 2640 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -100 0 0 {name=MSLN
L=0.25
W=4.5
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
C {devices/lab_pin.sym} 2880 -100 0 0 {name=l37 lab=vbn}
C {devices/lab_pin.sym} 2920 -130 0 0 {name=l38 lab=ln}
C {devices/lab_pin.sym} 2920 -70 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 2920 -100 0 0 {name=l40 lab=vss}
T {W 4.5: an eighth of MSN} 2940 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 150 0 0 {name=MLP1
L=0.15
W=0.63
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
C {devices/lab_pin.sym} 180 150 0 0 {name=l41 lab=outn}
C {devices/lab_pin.sym} 220 120 0 0 {name=l42 lab=lp}
C {devices/lab_pin.sym} 220 180 0 0 {name=l43 lab=outp}
C {devices/lab_pin.sym} 220 150 0 0 {name=l44 lab=vdd}
T {W 0.63: cross-coupled pair, scaled with its starving pair} 240 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=MLN1
L=0.15
W=0.63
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
C {devices/lab_pin.sym} 480 150 0 0 {name=l45 lab=outn}
C {devices/lab_pin.sym} 520 120 0 0 {name=l46 lab=outp}
C {devices/lab_pin.sym} 520 180 0 0 {name=l47 lab=ln}
C {devices/lab_pin.sym} 520 150 0 0 {name=l48 lab=vss}
T {minimum, as MLP1} 540 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 150 0 0 {name=MLP2
L=0.15
W=0.63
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
C {devices/lab_pin.sym} 780 150 0 0 {name=l49 lab=outp}
C {devices/lab_pin.sym} 820 120 0 0 {name=l50 lab=lp}
C {devices/lab_pin.sym} 820 180 0 0 {name=l51 lab=outn}
C {devices/lab_pin.sym} 820 150 0 0 {name=l52 lab=vdd}
T {minimum, as MLP1} 840 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 150 0 0 {name=MLN2
L=0.15
W=0.63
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
C {devices/lab_pin.sym} 1080 150 0 0 {name=l53 lab=outp}
C {devices/lab_pin.sym} 1120 120 0 0 {name=l54 lab=outn}
C {devices/lab_pin.sym} 1120 180 0 0 {name=l55 lab=ln}
C {devices/lab_pin.sym} 1120 150 0 0 {name=l56 lab=vss}
T {minimum, as MLP1} 1140 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 150 0 0 {name=CLp model=cap_mim_m3_1 W=2.45 L=2.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 120 0 0 {name=l57 lab=outp}
C {devices/lab_pin.sym} 1400 180 0 0 {name=l58 lab=vss}
T {2.45 x 2.45, about 14 fF: element and load scaled together, so the delay stays and the strings weigh less} 1430 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 150 0 0 {name=CLn model=cap_mim_m3_1 W=2.45 L=2.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 120 0 0 {name=l59 lab=outn}
C {devices/lab_pin.sym} 1700 180 0 0 {name=l60 lab=vss}
T {as CLp} 1730 100 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 150 0 0 {name=Cwp
m=1
value=3f}
C {devices/lab_pin.sym} 2000 120 0 0 {name=l61 lab=outp}
C {devices/lab_pin.sym} 2000 180 0 0 {name=l62 lab=vss}
T {Cw estimate: tap wire to next unit, strings and sense} 2030 100 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 150 0 0 {name=Cwn
m=1
value=3f}
C {devices/lab_pin.sym} 2300 120 0 0 {name=l63 lab=outn}
C {devices/lab_pin.sym} 2300 180 0 0 {name=l64 lab=vss}
T {estimate: wire on outn, as on outp} 2330 100 0 0 0.2 0.2 {}
