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
C {sky130_fd_pr/pfet_01v8.sym} 200 -260 0 0 {name=MSPp
L=0.25
W=48
nf=8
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
C {devices/lab_pin.sym} 180 -260 0 0 {name=l1 lab=vbp}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l2 lab=xpp}
C {devices/lab_pin.sym} 220 -290 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 -260 0 0 {name=l4 lab=vdd}
T {W 48 nf 8: 4x the vbp diode; wide so it still sources 300 uA at 1.62 V} 240 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -120 0 0 {name=MWPp
L=0.15
W=4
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
C {devices/lab_pin.sym} 180 -120 0 0 {name=l5 lab=inp}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l6 lab=outp}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l7 lab=xpp}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l8 lab=vdd}
T {W 4: pull-up switch, twice the nfet} 240 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=MWNp
L=0.15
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
C {devices/lab_pin.sym} 180 40 0 0 {name=l9 lab=inp}
C {devices/lab_pin.sym} 220 10 0 0 {name=l10 lab=outp}
C {devices/lab_pin.sym} 220 70 0 0 {name=l11 lab=xnp}
C {devices/lab_pin.sym} 220 40 0 0 {name=l12 lab=vss}
T {W 2: pull-down switch} 240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 180 0 0 {name=MSNp
L=0.25
W=16
nf=8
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
C {devices/lab_pin.sym} 180 180 0 0 {name=l13 lab=vbn}
C {devices/lab_pin.sym} 220 150 0 0 {name=l14 lab=xnp}
C {devices/lab_pin.sym} 220 210 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 180 0 0 {name=l16 lab=vss}
T {W 16 nf 8: 4x the vbn diode, about 80 to 300 uA over the range} 240 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -260 0 0 {name=MSPn
L=0.25
W=48
nf=8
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
C {devices/lab_pin.sym} 880 -260 0 0 {name=l17 lab=vbp}
C {devices/lab_pin.sym} 920 -230 0 0 {name=l18 lab=xpn}
C {devices/lab_pin.sym} 920 -290 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 920 -260 0 0 {name=l20 lab=vdd}
T {W 48 nf 8: 4x the vbp diode; wide so it still sources 300 uA at 1.62 V} 940 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -120 0 0 {name=MWPn
L=0.15
W=4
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
C {devices/lab_pin.sym} 880 -120 0 0 {name=l21 lab=inn}
C {devices/lab_pin.sym} 920 -90 0 0 {name=l22 lab=outn}
C {devices/lab_pin.sym} 920 -150 0 0 {name=l23 lab=xpn}
C {devices/lab_pin.sym} 920 -120 0 0 {name=l24 lab=vdd}
T {W 4: pull-up switch, twice the nfet} 940 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 40 0 0 {name=MWNn
L=0.15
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
C {devices/lab_pin.sym} 880 40 0 0 {name=l25 lab=inn}
C {devices/lab_pin.sym} 920 10 0 0 {name=l26 lab=outn}
C {devices/lab_pin.sym} 920 70 0 0 {name=l27 lab=xnn}
C {devices/lab_pin.sym} 920 40 0 0 {name=l28 lab=vss}
T {W 2: pull-down switch} 940 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 180 0 0 {name=MSNn
L=0.25
W=16
nf=8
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
C {devices/lab_pin.sym} 880 180 0 0 {name=l29 lab=vbn}
C {devices/lab_pin.sym} 920 150 0 0 {name=l30 lab=xnn}
C {devices/lab_pin.sym} 920 210 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 920 180 0 0 {name=l32 lab=vss}
T {W 16 nf 8: 4x the vbn diode, about 80 to 300 uA over the range} 940 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -260 0 0 {name=MSLP
L=0.25
W=6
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
C {devices/lab_pin.sym} 1580 -260 0 0 {name=l33 lab=vbp}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l34 lab=lp}
C {devices/lab_pin.sym} 1620 -290 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1620 -260 0 0 {name=l36 lab=vdd}
T {W 6: an eighth of MSP, so the latch only steers the rails} 1640 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 180 0 0 {name=MSLN
L=0.25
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
C {devices/lab_pin.sym} 1580 180 0 0 {name=l37 lab=vbn}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l38 lab=ln}
C {devices/lab_pin.sym} 1620 210 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1620 180 0 0 {name=l40 lab=vss}
T {W 2: an eighth of MSN} 1640 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=MLP1
L=0.15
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
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l41 lab=outp}
C {devices/lab_pin.sym} 1520 -70 0 0 {name=l42 lab=outn}
C {devices/lab_pin.sym} 1520 -130 0 0 {name=l43 lab=lp}
C {devices/lab_pin.sym} 1520 -100 0 0 {name=l44 lab=vdd}
T {minimum cross-coupled pair} 1540 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 40 0 0 {name=MLN1
L=0.15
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
C {devices/lab_pin.sym} 1480 40 0 0 {name=l45 lab=outp}
C {devices/lab_pin.sym} 1520 10 0 0 {name=l46 lab=outn}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l47 lab=ln}
C {devices/lab_pin.sym} 1520 40 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -100 0 0 {name=MLP2
L=0.15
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
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l49 lab=outn}
C {devices/lab_pin.sym} 1820 -70 0 0 {name=l50 lab=outp}
C {devices/lab_pin.sym} 1820 -130 0 0 {name=l51 lab=lp}
C {devices/lab_pin.sym} 1820 -100 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 40 0 0 {name=MLN2
L=0.15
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
C {devices/lab_pin.sym} 1780 40 0 0 {name=l53 lab=outn}
C {devices/lab_pin.sym} 1820 10 0 0 {name=l54 lab=outp}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l55 lab=ln}
C {devices/lab_pin.sym} 1820 40 0 0 {name=l56 lab=vss}
C {devices/capa.sym} 2100 -100 0 0 {name=Cwp
m=1
value=3f}
C {devices/lab_pin.sym} 2100 -130 0 0 {name=l57 lab=outp}
C {devices/lab_pin.sym} 2100 -70 0 0 {name=l58 lab=vss}
T {Cw estimate: tap wire to next unit, strings and sense} 2130 -150 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 40 0 0 {name=Cwn
m=1
value=3f}
C {devices/lab_pin.sym} 2100 10 0 0 {name=l59 lab=outn}
C {devices/lab_pin.sym} 2100 70 0 0 {name=l60 lab=vss}
T {minimum: keeper nfet, weak against the starved switch} 1540 80 0 0 0.15 0.15 {}
T {minimum: second keeper pfet, as the first} 1840 -60 0 0 0.15 0.15 {}
T {minimum: second keeper nfet, as the first} 1840 80 0 0 0.15 0.15 {}
T {estimate: wire on outn, as on outp} 2140 80 0 0 0.15 0.15 {}
