v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=fb}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=en}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=up}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=upb}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=dn}
C {devices/opin.sym} -400 -160 0 0 {name=p7 lab=dnb}
C {devices/iopin.sym} -400 -120 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 -80 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M2
L=0.15
W=1.0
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
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=hold_r}
C {devices/lab_pin.sym} 20 30 2 0 {name=l2 lab=br}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=vdd}
T {precharge, off while held} -60 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 lab=ref}
C {devices/lab_pin.sym} 420 30 2 0 {name=l6 lab=n1r}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l7 lab=br}
C {devices/lab_pin.sym} 420 0 2 0 {name=l8 lab=vdd}
T {precharge while ref is low} 340 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M5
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
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 lab=hold_r}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l10 lab=n1r}
C {devices/lab_pin.sym} 820 30 2 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 0 2 0 {name=l12 lab=vss}
T {hold, not timing critical} 740 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M6
L=0.15
W=7.0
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
C {devices/lab_pin.sym} 1180 0 0 0 {name=l13 lab=n1r}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l14 lab=n2r}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l16 lab=vdd}
T {restores n2: W 7 sets much of t_rst} 1140 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M7
L=0.15
W=3.0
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
C {devices/lab_pin.sym} 1580 0 0 0 {name=l17 lab=ref}
C {devices/lab_pin.sym} 1620 -30 2 0 {name=l18 lab=n2r}
C {devices/lab_pin.sym} 1620 30 2 0 {name=l19 lab=cr}
C {devices/lab_pin.sym} 1620 0 2 0 {name=l20 lab=vss}
T {evaluate on the ref edge} 1540 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M8
L=0.15
W=3.0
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
C {devices/lab_pin.sym} 1980 0 0 0 {name=l21 lab=n1r}
C {devices/lab_pin.sym} 2020 -30 2 0 {name=l22 lab=cr}
C {devices/lab_pin.sym} 2020 30 2 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2020 0 2 0 {name=l24 lab=vss}
T {evaluate enable} 1940 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M13
L=0.15
W=3.0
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
C {devices/lab_pin.sym} -20 300 0 0 {name=l25 lab=gr}
C {devices/lab_pin.sym} 20 270 2 0 {name=l26 lab=n1r}
C {devices/lab_pin.sym} 20 330 2 0 {name=l27 lab=sr1}
C {devices/lab_pin.sym} 20 300 2 0 {name=l28 lab=vss}
T {reset: n1 falls once both g are high} -60 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M14
L=0.15
W=3.0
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
C {devices/lab_pin.sym} 380 300 0 0 {name=l29 lab=gf}
C {devices/lab_pin.sym} 420 270 2 0 {name=l30 lab=sr1}
C {devices/lab_pin.sym} 420 330 2 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 420 300 2 0 {name=l32 lab=vss}
T {reset, lower device} 340 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M15
L=0.15
W=3.0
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
C {devices/lab_pin.sym} 780 300 0 0 {name=l33 lab=gf}
C {devices/lab_pin.sym} 820 270 2 0 {name=l34 lab=n1r}
C {devices/lab_pin.sym} 820 330 2 0 {name=l35 lab=sr2}
C {devices/lab_pin.sym} 820 300 2 0 {name=l36 lab=vss}
T {second stack in the other order, so the reset time does not depend on which input came first} 740 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M16
L=0.15
W=3.0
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
C {devices/lab_pin.sym} 1180 300 0 0 {name=l37 lab=gr}
C {devices/lab_pin.sym} 1220 270 2 0 {name=l38 lab=sr2}
C {devices/lab_pin.sym} 1220 330 2 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1220 300 2 0 {name=l40 lab=vss}
T {reset, lower device} 1140 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=M9
L=0.15
W=7.0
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
C {devices/lab_pin.sym} 1580 300 0 0 {name=l41 lab=n2r}
C {devices/lab_pin.sym} 1620 330 2 0 {name=l42 lab=gr}
C {devices/lab_pin.sym} 1620 270 2 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1620 300 2 0 {name=l44 lab=vdd}
T {first output stage, sized with the stacks as the load on g} 1540 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M10
L=0.15
W=3.5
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
C {devices/lab_pin.sym} 1980 300 0 0 {name=l45 lab=n2r}
C {devices/lab_pin.sym} 2020 270 2 0 {name=l46 lab=gr}
C {devices/lab_pin.sym} 2020 330 2 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2020 300 2 0 {name=l48 lab=vss}
T {first output stage, half the pfet} 1940 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M11
L=0.15
W=12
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
C {devices/lab_pin.sym} -20 600 0 0 {name=l49 lab=gr}
C {devices/lab_pin.sym} 20 630 2 0 {name=l50 lab=dnb}
C {devices/lab_pin.sym} 20 570 2 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 600 2 0 {name=l52 lab=vdd}
T {dnb driver, sized for the 25 fF of pump gates} -60 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M12
L=0.15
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
C {devices/lab_pin.sym} 380 600 0 0 {name=l53 lab=gr}
C {devices/lab_pin.sym} 420 570 2 0 {name=l54 lab=dnb}
C {devices/lab_pin.sym} 420 630 2 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 420 600 2 0 {name=l56 lab=vss}
T {dnb driver pull-down} 340 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M17
L=0.15
W=7.0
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
C {devices/lab_pin.sym} 780 600 0 0 {name=l57 lab=gr}
C {devices/lab_pin.sym} 820 630 2 0 {name=l58 lab=hr}
C {devices/lab_pin.sym} 820 570 2 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 820 600 2 0 {name=l60 lab=vdd}
T {predriver for dn} 740 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M18
L=0.15
W=3.5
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
C {devices/lab_pin.sym} 1180 600 0 0 {name=l61 lab=gr}
C {devices/lab_pin.sym} 1220 570 2 0 {name=l62 lab=hr}
C {devices/lab_pin.sym} 1220 630 2 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1220 600 2 0 {name=l64 lab=vss}
T {predriver for dn} 1140 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=M19
L=0.15
W=14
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
C {devices/lab_pin.sym} 1580 600 0 0 {name=l65 lab=hr}
C {devices/lab_pin.sym} 1620 630 2 0 {name=l66 lab=dn}
C {devices/lab_pin.sym} 1620 570 2 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1620 600 2 0 {name=l68 lab=vdd}
T {dn driver: pmos 14 so that its rise matches the fall of dnb} 1540 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=M20
L=0.15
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
C {devices/lab_pin.sym} 1980 600 0 0 {name=l69 lab=hr}
C {devices/lab_pin.sym} 2020 570 2 0 {name=l70 lab=dn}
C {devices/lab_pin.sym} 2020 630 2 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2020 600 2 0 {name=l72 lab=vss}
T {dn driver pull-down} 1940 650 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 900 0 0 {name=Cw1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 870 0 0 {name=l73 lab=dn}
C {devices/lab_pin.sym} 0 930 0 0 {name=l74 lab=vss}
T {estimate, wire to the pump} -60 950 0 0 0.15 0.15 {}
C {devices/capa.sym} 400 900 0 0 {name=Cw2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 870 0 0 {name=l75 lab=dnb}
C {devices/lab_pin.sym} 400 930 0 0 {name=l76 lab=vss}
T {estimate, wire to the pump} 340 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=M22
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 780 900 0 0 {name=l77 lab=hold_f}
C {devices/lab_pin.sym} 820 930 2 0 {name=l78 lab=bf}
C {devices/lab_pin.sym} 820 870 2 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 820 900 2 0 {name=l80 lab=vdd}
T {precharge, off while held} 740 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=M23
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 1180 900 0 0 {name=l81 lab=fb}
C {devices/lab_pin.sym} 1220 930 2 0 {name=l82 lab=n1f}
C {devices/lab_pin.sym} 1220 870 2 0 {name=l83 lab=bf}
C {devices/lab_pin.sym} 1220 900 2 0 {name=l84 lab=vdd}
T {precharge while fb is low} 1140 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=M25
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
C {devices/lab_pin.sym} 1580 900 0 0 {name=l85 lab=hold_f}
C {devices/lab_pin.sym} 1620 870 2 0 {name=l86 lab=n1f}
C {devices/lab_pin.sym} 1620 930 2 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1620 900 2 0 {name=l88 lab=vss}
T {hold, not timing critical} 1540 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=M26
L=0.15
W=7.0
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
C {devices/lab_pin.sym} 1980 900 0 0 {name=l89 lab=n1f}
C {devices/lab_pin.sym} 2020 930 2 0 {name=l90 lab=n2f}
C {devices/lab_pin.sym} 2020 870 2 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 2020 900 2 0 {name=l92 lab=vdd}
T {restores n2: W 7 sets much of t_rst} 1940 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M27
L=0.15
W=3.0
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
C {devices/lab_pin.sym} -20 1200 0 0 {name=l93 lab=fb}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l94 lab=n2f}
C {devices/lab_pin.sym} 20 1230 2 0 {name=l95 lab=cf}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l96 lab=vss}
T {evaluate on the fb edge} -60 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M28
L=0.15
W=3.0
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
C {devices/lab_pin.sym} 380 1200 0 0 {name=l97 lab=n1f}
C {devices/lab_pin.sym} 420 1170 2 0 {name=l98 lab=cf}
C {devices/lab_pin.sym} 420 1230 2 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 420 1200 2 0 {name=l100 lab=vss}
T {evaluate enable} 340 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=M33
L=0.15
W=3.0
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
C {devices/lab_pin.sym} 780 1200 0 0 {name=l101 lab=gf}
C {devices/lab_pin.sym} 820 1170 2 0 {name=l102 lab=n1f}
C {devices/lab_pin.sym} 820 1230 2 0 {name=l103 lab=sf1}
C {devices/lab_pin.sym} 820 1200 2 0 {name=l104 lab=vss}
T {reset: n1 falls once both g are high} 740 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M34
L=0.15
W=3.0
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
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l105 lab=gr}
C {devices/lab_pin.sym} 1220 1170 2 0 {name=l106 lab=sf1}
C {devices/lab_pin.sym} 1220 1230 2 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1220 1200 2 0 {name=l108 lab=vss}
T {reset, lower device} 1140 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=M35
L=0.15
W=3.0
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
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l109 lab=gr}
C {devices/lab_pin.sym} 1620 1170 2 0 {name=l110 lab=n1f}
C {devices/lab_pin.sym} 1620 1230 2 0 {name=l111 lab=sf2}
C {devices/lab_pin.sym} 1620 1200 2 0 {name=l112 lab=vss}
T {second stack in the other order, so the reset time does not depend on which input came first} 1540 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=M36
L=0.15
W=3.0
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
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l113 lab=gf}
C {devices/lab_pin.sym} 2020 1170 2 0 {name=l114 lab=sf2}
C {devices/lab_pin.sym} 2020 1230 2 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 2020 1200 2 0 {name=l116 lab=vss}
T {reset, lower device} 1940 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M29
L=0.15
W=7.0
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
C {devices/lab_pin.sym} -20 1500 0 0 {name=l117 lab=n2f}
C {devices/lab_pin.sym} 20 1530 2 0 {name=l118 lab=gf}
C {devices/lab_pin.sym} 20 1470 2 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 20 1500 2 0 {name=l120 lab=vdd}
T {first output stage, sized with the stacks as the load on g} -60 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=M30
L=0.15
W=3.5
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
C {devices/lab_pin.sym} 380 1500 0 0 {name=l121 lab=n2f}
C {devices/lab_pin.sym} 420 1470 2 0 {name=l122 lab=gf}
C {devices/lab_pin.sym} 420 1530 2 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 420 1500 2 0 {name=l124 lab=vss}
T {first output stage, half the pfet} 340 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=M31
L=0.15
W=12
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
C {devices/lab_pin.sym} 780 1500 0 0 {name=l125 lab=gf}
C {devices/lab_pin.sym} 820 1530 2 0 {name=l126 lab=upb}
C {devices/lab_pin.sym} 820 1470 2 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 820 1500 2 0 {name=l128 lab=vdd}
T {upb driver, sized for the 25 fF of pump gates} 740 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=M32
L=0.15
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
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l129 lab=gf}
C {devices/lab_pin.sym} 1220 1470 2 0 {name=l130 lab=upb}
C {devices/lab_pin.sym} 1220 1530 2 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1220 1500 2 0 {name=l132 lab=vss}
T {upb driver pull-down} 1140 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=M37
L=0.15
W=7.0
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
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l133 lab=gf}
C {devices/lab_pin.sym} 1620 1530 2 0 {name=l134 lab=hf}
C {devices/lab_pin.sym} 1620 1470 2 0 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 1620 1500 2 0 {name=l136 lab=vdd}
T {predriver for up} 1540 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=M38
L=0.15
W=3.5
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
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l137 lab=gf}
C {devices/lab_pin.sym} 2020 1470 2 0 {name=l138 lab=hf}
C {devices/lab_pin.sym} 2020 1530 2 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 2020 1500 2 0 {name=l140 lab=vss}
T {predriver for up} 1940 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M39
L=0.15
W=14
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
C {devices/lab_pin.sym} -20 1800 0 0 {name=l141 lab=hf}
C {devices/lab_pin.sym} 20 1830 2 0 {name=l142 lab=up}
C {devices/lab_pin.sym} 20 1770 2 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 20 1800 2 0 {name=l144 lab=vdd}
T {up driver: pmos 14 so that its rise matches the fall of upb} -60 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=M40
L=0.15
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
C {devices/lab_pin.sym} 380 1800 0 0 {name=l145 lab=hf}
C {devices/lab_pin.sym} 420 1770 2 0 {name=l146 lab=up}
C {devices/lab_pin.sym} 420 1830 2 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 420 1800 2 0 {name=l148 lab=vss}
T {up driver pull-down} 340 1850 0 0 0.15 0.15 {}
C {devices/capa.sym} 800 1800 0 0 {name=Cw3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 1770 0 0 {name=l149 lab=up}
C {devices/lab_pin.sym} 800 1830 0 0 {name=l150 lab=vss}
T {estimate, wire to the pump} 740 1850 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 1800 0 0 {name=Cw4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 1770 0 0 {name=l151 lab=upb}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=l152 lab=vss}
T {estimate, wire to the pump} 1140 1850 0 0 0.15 0.15 {}
C {sky130_stdcells/dfrtp_1.sym} 1600 1800 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1510 1780 0 0 {name=l153 lab=ref}
C {devices/lab_pin.sym} 1510 1800 0 0 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 1510 1820 0 0 {name=l155 lab=en}
C {devices/lab_pin.sym} 1690 1780 2 0 {name=l156 lab=armed}
T {arms the ref side on the first ref edge after en} 1540 1850 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 2000 1800 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1960 1800 0 0 {name=l157 lab=armed}
C {devices/lab_pin.sym} 2040 1800 2 0 {name=l158 lab=hold_r}
T {minimum: holds the ref side while the arm flop is clear} 1940 1850 0 0 0.15 0.15 {}
C {sky130_stdcells/dfrtp_1.sym} 0 2100 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 2080 0 0 {name=l159 lab=fb}
C {devices/lab_pin.sym} -90 2100 0 0 {name=l160 lab=vss}
C {devices/lab_pin.sym} -90 2120 0 0 {name=l161 lab=vss}
C {devices/lab_pin.sym} 90 2080 2 0 {name=l162 lab=spare}
T {dummy, matches the clock load on fb} -60 2150 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 400 2100 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 2100 0 0 {name=l163 lab=en}
C {devices/lab_pin.sym} 440 2100 2 0 {name=l164 lab=hold_f}
T {minimum: holds the fb side while en is low} 340 2150 0 0 0.15 0.15 {}
