v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -320 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -400 -280 0 0 {name=p2 lab=fb}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 -220 0 0 {name=p8 lab=run}
C {devices/opin.sym} -400 -200 0 0 {name=p4 lab=upb}
C {devices/opin.sym} -400 -160 0 0 {name=p5 lab=dnb}
C {devices/iopin.sym} -400 -120 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -80 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M2
L=0.15
W=10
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
T {precharge, off while held: wide, so that n1 is back up within about 60 ps of the reset at ss_cold} -60 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3
L=0.15
W=5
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
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 lab=refd}
C {devices/lab_pin.sym} 420 30 2 0 {name=l6 lab=n1r}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l7 lab=br}
C {devices/lab_pin.sym} 420 0 2 0 {name=l8 lab=vdd}
T {precharge until refd rises: half of M2} 340 50 0 0 0.15 0.15 {}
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
W=9.0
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
T {restores n2: W 9 sets much of t_rst} 1140 50 0 0 0.15 0.15 {}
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
W=4.0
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
W=4.0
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
W=4.0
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
W=4.0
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
W=8.0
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
W=4.0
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
W=10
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
T {dnb driver: 10/7, a larger one loads g and puts t_rst over 150 ps at ss_cold} -60 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M12
L=0.15
W=7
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
C {devices/lab_pin.sym} 420 630 2 0 {name=l55 lab=dnr}
C {devices/lab_pin.sym} 420 600 2 0 {name=l56 lab=vss}
T {dnb driver pull-down} 340 650 0 0 0.15 0.15 {}
C {devices/capa.sym} 800 600 0 0 {name=Cw1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 570 0 0 {name=l57 lab=dnb}
C {devices/lab_pin.sym} 800 630 0 0 {name=l58 lab=vss}
T {estimate, wire to the pump} 740 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M22
L=0.15
W=10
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
C {devices/lab_pin.sym} 1180 600 0 0 {name=l59 lab=hold_f}
C {devices/lab_pin.sym} 1220 630 2 0 {name=l60 lab=bf}
C {devices/lab_pin.sym} 1220 570 2 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1220 600 2 0 {name=l62 lab=vdd}
T {precharge, off while held: as M2} 1140 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=M23
L=0.15
W=5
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
C {devices/lab_pin.sym} 1580 600 0 0 {name=l63 lab=fbd}
C {devices/lab_pin.sym} 1620 630 2 0 {name=l64 lab=n1f}
C {devices/lab_pin.sym} 1620 570 2 0 {name=l65 lab=bf}
C {devices/lab_pin.sym} 1620 600 2 0 {name=l66 lab=vdd}
T {precharge until fbd rises: as M3} 1540 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=M25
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
C {devices/lab_pin.sym} 1980 600 0 0 {name=l67 lab=hold_f}
C {devices/lab_pin.sym} 2020 570 2 0 {name=l68 lab=n1f}
C {devices/lab_pin.sym} 2020 630 2 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 2020 600 2 0 {name=l70 lab=vss}
T {hold, not timing critical} 1940 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M26
L=0.15
W=9.0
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
C {devices/lab_pin.sym} -20 900 0 0 {name=l71 lab=n1f}
C {devices/lab_pin.sym} 20 930 2 0 {name=l72 lab=n2f}
C {devices/lab_pin.sym} 20 870 2 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 20 900 2 0 {name=l74 lab=vdd}
T {restores n2: W 9 sets much of t_rst} -60 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M27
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
C {devices/lab_pin.sym} 380 900 0 0 {name=l75 lab=fb}
C {devices/lab_pin.sym} 420 870 2 0 {name=l76 lab=n2f}
C {devices/lab_pin.sym} 420 930 2 0 {name=l77 lab=cf}
C {devices/lab_pin.sym} 420 900 2 0 {name=l78 lab=vss}
T {evaluate on the fb edge} 340 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=M28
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
C {devices/lab_pin.sym} 780 900 0 0 {name=l79 lab=n1f}
C {devices/lab_pin.sym} 820 870 2 0 {name=l80 lab=cf}
C {devices/lab_pin.sym} 820 930 2 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 820 900 2 0 {name=l82 lab=vss}
T {evaluate enable} 740 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M33
L=0.15
W=4.0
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
C {devices/lab_pin.sym} 1180 900 0 0 {name=l83 lab=gf}
C {devices/lab_pin.sym} 1220 870 2 0 {name=l84 lab=n1f}
C {devices/lab_pin.sym} 1220 930 2 0 {name=l85 lab=sf1}
C {devices/lab_pin.sym} 1220 900 2 0 {name=l86 lab=vss}
T {reset: n1 falls once both g are high} 1140 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=M34
L=0.15
W=4.0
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
C {devices/lab_pin.sym} 1580 900 0 0 {name=l87 lab=gr}
C {devices/lab_pin.sym} 1620 870 2 0 {name=l88 lab=sf1}
C {devices/lab_pin.sym} 1620 930 2 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1620 900 2 0 {name=l90 lab=vss}
T {reset, lower device} 1540 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=M35
L=0.15
W=4.0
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
C {devices/lab_pin.sym} 1980 900 0 0 {name=l91 lab=gr}
C {devices/lab_pin.sym} 2020 870 2 0 {name=l92 lab=n1f}
C {devices/lab_pin.sym} 2020 930 2 0 {name=l93 lab=sf2}
C {devices/lab_pin.sym} 2020 900 2 0 {name=l94 lab=vss}
T {second stack in the other order, so the reset time does not depend on which input came first} 1940 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M36
L=0.15
W=4.0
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
C {devices/lab_pin.sym} -20 1200 0 0 {name=l95 lab=gf}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l96 lab=sf2}
C {devices/lab_pin.sym} 20 1230 2 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l98 lab=vss}
T {reset, lower device} -60 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=M29
L=0.15
W=8.0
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
C {devices/lab_pin.sym} 380 1200 0 0 {name=l99 lab=n2f}
C {devices/lab_pin.sym} 420 1230 2 0 {name=l100 lab=gf}
C {devices/lab_pin.sym} 420 1170 2 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 420 1200 2 0 {name=l102 lab=vdd}
T {first output stage, sized with the stacks as the load on g} 340 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=M30
L=0.15
W=4.0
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
C {devices/lab_pin.sym} 780 1200 0 0 {name=l103 lab=n2f}
C {devices/lab_pin.sym} 820 1170 2 0 {name=l104 lab=gf}
C {devices/lab_pin.sym} 820 1230 2 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 820 1200 2 0 {name=l106 lab=vss}
T {first output stage, half the pfet} 740 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M31
L=0.15
W=10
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
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l107 lab=gf}
C {devices/lab_pin.sym} 1220 1230 2 0 {name=l108 lab=upb}
C {devices/lab_pin.sym} 1220 1170 2 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1220 1200 2 0 {name=l110 lab=vdd}
T {upb driver: 10/7, a larger one loads g and puts t_rst over 150 ps at ss_cold} 1140 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=M32
L=0.15
W=7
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
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l111 lab=gf}
C {devices/lab_pin.sym} 1620 1170 2 0 {name=l112 lab=upb}
C {devices/lab_pin.sym} 1620 1230 2 0 {name=l113 lab=upr}
C {devices/lab_pin.sym} 1620 1200 2 0 {name=l114 lab=vss}
T {upb driver pull-down} 1540 1250 0 0 0.15 0.15 {}
C {devices/capa.sym} 2000 1200 0 0 {name=Cw2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 1170 0 0 {name=l115 lab=upb}
C {devices/lab_pin.sym} 2000 1230 0 0 {name=l116 lab=vss}
T {estimate, wire to the pump} 1940 1250 0 0 0.15 0.15 {}
C {sky130_stdcells/dfrtp_1.sym} 0 1500 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 1480 0 0 {name=l117 lab=ref}
C {devices/lab_pin.sym} -90 1500 0 0 {name=l118 lab=vdd}
C {devices/lab_pin.sym} -90 1520 0 0 {name=l119 lab=en}
C {devices/lab_pin.sym} 90 1480 2 0 {name=l120 lab=armed}
T {arms the ref side on the first ref edge after en} -60 1550 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 400 1500 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 1500 0 0 {name=l121 lab=armed}
C {devices/lab_pin.sym} 440 1500 2 0 {name=l122 lab=hold_r}
T {minimum: holds the ref side while the arm flop is clear} 340 1550 0 0 0.15 0.15 {}
C {sky130_stdcells/dfrtp_1.sym} 800 1500 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 710 1480 0 0 {name=l123 lab=fb}
C {devices/lab_pin.sym} 710 1500 0 0 {name=l124 lab=vss}
C {devices/lab_pin.sym} 710 1520 0 0 {name=l125 lab=vss}
C {devices/lab_pin.sym} 890 1480 2 0 {name=l126 lab=spare}
T {dummy, matches the clock load on fb} 740 1550 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1200 1500 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1160 1500 0 0 {name=l127 lab=en}
C {devices/lab_pin.sym} 1240 1500 2 0 {name=l128 lab=hold_f}
T {minimum: holds the fb side while en is low} 1140 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900 0 0 {name=M40
L=0.15
W=28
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
C {devices/lab_pin.sym} -20 1900 0 0 {name=l200 lab=run}
C {devices/lab_pin.sym} 20 1870 2 0 {name=l201 lab=dnr}
C {devices/lab_pin.sym} 20 1930 2 0 {name=l202 lab=vss}
C {devices/lab_pin.sym} 20 1900 2 0 {name=l203 lab=vss}
T {idle hold, dnb side: 4x the driver, so the stack keeps about 80% of the pull-down} -60 1950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1900 0 0 {name=M41
L=0.15
W=1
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
C {devices/lab_pin.sym} 380 1900 0 0 {name=l210 lab=run}
C {devices/lab_pin.sym} 420 1870 2 0 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 420 1930 2 0 {name=l212 lab=dnb}
C {devices/lab_pin.sym} 420 1900 2 0 {name=l213 lab=vdd}
T {holds dnb high while the pump is idle} 340 1950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1900 0 0 {name=M42
L=0.15
W=28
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
C {devices/lab_pin.sym} 780 1900 0 0 {name=l220 lab=run}
C {devices/lab_pin.sym} 820 1870 2 0 {name=l221 lab=upr}
C {devices/lab_pin.sym} 820 1930 2 0 {name=l222 lab=vss}
C {devices/lab_pin.sym} 820 1900 2 0 {name=l223 lab=vss}
T {idle hold, upb side: as M40} 740 1950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1900 0 0 {name=M43
L=0.15
W=1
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
C {devices/lab_pin.sym} 1180 1900 0 0 {name=l230 lab=run}
C {devices/lab_pin.sym} 1220 1870 2 0 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 1220 1930 2 0 {name=l232 lab=upb}
C {devices/lab_pin.sym} 1220 1900 2 0 {name=l233 lab=vdd}
T {as M41} 1140 1950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=M44
L=0.15
W=1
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
C {devices/lab_pin.sym} -20 2200 0 0 {name=l300 lab=ref}
C {devices/lab_pin.sym} 20 2230 2 0 {name=l301 lab=refb}
C {devices/lab_pin.sym} 20 2170 2 0 {name=l302 lab=vdd}
C {devices/lab_pin.sym} 20 2200 2 0 {name=l303 lab=vdd}
T {first inverter of the late clock: small, so ref carries little more than before} -60 2250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2200 0 0 {name=M45
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 380 2200 0 0 {name=l310 lab=ref}
C {devices/lab_pin.sym} 420 2170 2 0 {name=l311 lab=refb}
C {devices/lab_pin.sym} 420 2230 2 0 {name=l312 lab=vss}
C {devices/lab_pin.sym} 420 2200 2 0 {name=l313 lab=vss}
T {first inverter, half the pfet} 340 2250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2200 0 0 {name=M46
L=0.15
W=3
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
C {devices/lab_pin.sym} 780 2200 0 0 {name=l320 lab=refb}
C {devices/lab_pin.sym} 820 2230 2 0 {name=l321 lab=refd}
C {devices/lab_pin.sym} 820 2170 2 0 {name=l322 lab=vdd}
C {devices/lab_pin.sym} 820 2200 2 0 {name=l323 lab=vdd}
T {refd turns M3 off about 80 ps after ref at ff_hot -40 C, so n1 still precharges after a late reset. The stacks release about 50 ps later} 740 2250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2200 0 0 {name=M47
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l330 lab=refb}
C {devices/lab_pin.sym} 1220 2170 2 0 {name=l331 lab=refd}
C {devices/lab_pin.sym} 1220 2230 2 0 {name=l332 lab=vss}
C {devices/lab_pin.sym} 1220 2200 2 0 {name=l333 lab=vss}
T {second inverter, half the pfet} 1140 2250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2200 0 0 {name=M48
L=0.15
W=1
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
C {devices/lab_pin.sym} 1580 2200 0 0 {name=l340 lab=fb}
C {devices/lab_pin.sym} 1620 2230 2 0 {name=l341 lab=fbb}
C {devices/lab_pin.sym} 1620 2170 2 0 {name=l342 lab=vdd}
C {devices/lab_pin.sym} 1620 2200 2 0 {name=l343 lab=vdd}
T {as M44} 1540 2250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2500 0 0 {name=M49
L=0.15
W=0.5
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
C {devices/lab_pin.sym} -20 2500 0 0 {name=l350 lab=fb}
C {devices/lab_pin.sym} 20 2470 2 0 {name=l351 lab=fbb}
C {devices/lab_pin.sym} 20 2530 2 0 {name=l352 lab=vss}
C {devices/lab_pin.sym} 20 2500 2 0 {name=l353 lab=vss}
T {as M45} -60 2550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2500 0 0 {name=M50
L=0.15
W=3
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
C {devices/lab_pin.sym} 380 2500 0 0 {name=l360 lab=fbb}
C {devices/lab_pin.sym} 420 2530 2 0 {name=l361 lab=fbd}
C {devices/lab_pin.sym} 420 2470 2 0 {name=l362 lab=vdd}
C {devices/lab_pin.sym} 420 2500 2 0 {name=l363 lab=vdd}
T {as M46, for M23} 340 2550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2500 0 0 {name=M51
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 780 2500 0 0 {name=l370 lab=fbb}
C {devices/lab_pin.sym} 820 2470 2 0 {name=l371 lab=fbd}
C {devices/lab_pin.sym} 820 2530 2 0 {name=l372 lab=vss}
C {devices/lab_pin.sym} 820 2500 2 0 {name=l373 lab=vss}
T {as M47} 740 2550 0 0 0.15 0.15 {}
