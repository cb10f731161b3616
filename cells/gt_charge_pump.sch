v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=upb}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=dnb}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=trim0}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=trim1}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=trim2}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=trim3}
C {devices/iopin.sym} -400 -360 0 0 {name=p7 lab=ibias}
C {devices/iopin.sym} -400 -320 0 0 {name=p8 lab=vctrl}
C {devices/iopin.sym} -400 -280 0 0 {name=p9 lab=vrep}
C {devices/opin.sym} -400 -240 0 0 {name=p10 lab=vbp}
C {devices/opin.sym} -400 -200 0 0 {name=p11 lab=vcp}
C {devices/opin.sym} -400 -160 0 0 {name=p12 lab=vcn}
C {devices/iopin.sym} -400 -120 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -400 -80 0 0 {name=p14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=0.5
W=3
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
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=vcn}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=xr}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=vss}
T {reference cascode, drain tied to the bottom gate (wide swing), same density as M7 and M9} -60 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2
L=1.0
W=1.5
nf=1
mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l6 lab=xr}
C {devices/lab_pin.sym} 420 30 2 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 0 2 0 {name=l8 lab=vss}
T {reference, 9 units of 1.5/1: unit about ibias/9, so 50 down units give about 100 uA} 340 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3
L=1.0
W=1.5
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
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 lab=ibias}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l10 lab=vcp}
C {devices/lab_pin.sym} 820 30 2 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 0 2 0 {name=l12 lab=vss}
T {feeds the vcp diode, so the bias branch recovers fast} 740 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M4
L=2.0
W=0.8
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
C {devices/lab_pin.sym} 1180 0 0 0 {name=l13 lab=vcp}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l14 lab=vcp}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l16 lab=vdd}
T {vcp diode, W/L 0.4 puts the up bottom devices about 0.1 V past saturation} 1140 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=M5
L=2.0
W=0.8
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
C {devices/lab_pin.sym} 1580 0 0 0 {name=l17 lab=vcp}
C {devices/lab_pin.sym} 1620 30 2 0 {name=l18 lab=vcn}
C {devices/lab_pin.sym} 1620 -30 2 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1620 0 2 0 {name=l20 lab=vdd}
T {copies the vcp diode current into the vcn diode} 1540 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M6
L=4.0
W=1.5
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
C {devices/lab_pin.sym} 1980 0 0 0 {name=l21 lab=vcn}
C {devices/lab_pin.sym} 2020 -30 2 0 {name=l22 lab=vcn}
C {devices/lab_pin.sym} 2020 30 2 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2020 0 2 0 {name=l24 lab=vss}
T {vcn diode, W/L 0.375 leaves the nmos bottom devices about 0.15 V} 1940 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l25 lab=vcn}
C {devices/lab_pin.sym} 0 330 0 0 {name=l26 lab=vss}
T {holds vcn against the kick of the down cascode drain} -60 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 270 0 0 {name=l27 lab=vcp}
C {devices/lab_pin.sym} 400 330 0 0 {name=l28 lab=vdd}
T {holds vcp against the kick of the up cascode drain} 340 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M7
L=0.5
W=3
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
C {devices/lab_pin.sym} 780 300 0 0 {name=l29 lab=vcn}
C {devices/lab_pin.sym} 820 270 2 0 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 820 330 2 0 {name=l31 lab=xt}
C {devices/lab_pin.sym} 820 300 2 0 {name=l32 lab=vss}
T {transfer cascode} 740 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M8
L=1.0
W=1.5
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
C {devices/lab_pin.sym} 1180 300 0 0 {name=l33 lab=ibias}
C {devices/lab_pin.sym} 1220 270 2 0 {name=l34 lab=xt}
C {devices/lab_pin.sym} 1220 330 2 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1220 300 2 0 {name=l36 lab=vss}
T {transfer to the pmos side, 8 units} 1140 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M9
L=0.5
W=3
nf=1
mult=25
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l37 lab=vcn}
C {devices/lab_pin.sym} 1620 270 2 0 {name=l38 lab=pn}
C {devices/lab_pin.sym} 1620 330 2 0 {name=l39 lab=xd}
C {devices/lab_pin.sym} 1620 300 2 0 {name=l40 lab=vss}
T {one shared down cascode, kept small so pn settles fast} 1540 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M10
L=1.0
W=1.5
nf=1
mult=50
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l41 lab=ibias}
C {devices/lab_pin.sym} 2020 270 2 0 {name=l42 lab=xd}
C {devices/lab_pin.sym} 2020 330 2 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 2020 300 2 0 {name=l44 lab=vss}
T {down source, 50 units} 1940 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=M13
L=4.0
W=4.0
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
C {devices/lab_pin.sym} -20 600 0 0 {name=l45 lab=vbp}
C {devices/lab_pin.sym} 20 630 2 0 {name=l46 lab=xp}
C {devices/lab_pin.sym} 20 570 2 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 20 600 2 0 {name=l48 lab=vdd}
T {reference, 8 units of 4/4 lvt: lvt for ss headroom, long for low output conductance} -60 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=M14
L=1.0
W=4.0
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
C {devices/lab_pin.sym} 380 600 0 0 {name=l49 lab=vcp}
C {devices/lab_pin.sym} 420 630 2 0 {name=l50 lab=vbp}
C {devices/lab_pin.sym} 420 570 2 0 {name=l51 lab=xp}
C {devices/lab_pin.sym} 420 600 2 0 {name=l52 lab=vdd}
T {reference cascode, drain tied to the bottom gate (wide swing), same density as M32} 340 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=M15
L=4.0
W=4.0
nf=1
mult=42
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 780 600 0 0 {name=l53 lab=vbp}
C {devices/lab_pin.sym} 820 630 2 0 {name=l54 lab=xu}
C {devices/lab_pin.sym} 820 570 2 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 820 600 2 0 {name=l56 lab=vdd}
T {up base, 42 units: -16 % against 50 down units} 740 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=M32
L=1.0
W=4.0
nf=1
mult=25
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l57 lab=vcp}
C {devices/lab_pin.sym} 1220 630 2 0 {name=l58 lab=pc}
C {devices/lab_pin.sym} 1220 570 2 0 {name=l59 lab=xu}
C {devices/lab_pin.sym} 1220 600 2 0 {name=l60 lab=vdd}
T {one shared up cascode: xu stays put while pc is steered} 1140 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 600 0 0 {name=M16
L=4.0
W=4.0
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
C {devices/lab_pin.sym} 1580 600 0 0 {name=l61 lab=gp0}
C {devices/lab_pin.sym} 1620 630 2 0 {name=l62 lab=xu}
C {devices/lab_pin.sym} 1620 570 2 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1620 600 2 0 {name=l64 lab=vdd}
T {trim leg 0, 1 unit, gate switched} 1540 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=M17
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
C {devices/lab_pin.sym} 1980 600 0 0 {name=l65 lab=trim0}
C {devices/lab_pin.sym} 2020 630 2 0 {name=l66 lab=gp0}
C {devices/lab_pin.sym} 2020 570 2 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 2020 600 2 0 {name=l68 lab=vdd}
T {turns the leg off} 1940 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M18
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
C {devices/lab_pin.sym} -20 900 0 0 {name=l69 lab=trim0}
C {devices/lab_pin.sym} 20 870 2 0 {name=l70 lab=gp0}
C {devices/lab_pin.sym} 20 930 2 0 {name=l71 lab=vbp}
C {devices/lab_pin.sym} 20 900 2 0 {name=l72 lab=vss}
T {passes vbp, static} -60 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=M19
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
C {devices/lab_pin.sym} 380 900 0 0 {name=l73 lab=trimb0}
C {devices/lab_pin.sym} 420 930 2 0 {name=l74 lab=gp0}
C {devices/lab_pin.sym} 420 870 2 0 {name=l75 lab=vbp}
C {devices/lab_pin.sym} 420 900 2 0 {name=l76 lab=vdd}
T {passes vbp, static} 340 950 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 800 900 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 760 900 0 0 {name=l77 lab=trim0}
C {devices/lab_pin.sym} 840 900 2 0 {name=l78 lab=trimb0}
T {trim complement, static} 740 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 900 0 0 {name=M20
L=4.0
W=4.0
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
C {devices/lab_pin.sym} 1180 900 0 0 {name=l79 lab=gp1}
C {devices/lab_pin.sym} 1220 930 2 0 {name=l80 lab=xu}
C {devices/lab_pin.sym} 1220 870 2 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1220 900 2 0 {name=l82 lab=vdd}
T {trim leg 1, 2 units, gate switched} 1140 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=M21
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
C {devices/lab_pin.sym} 1580 900 0 0 {name=l83 lab=trim1}
C {devices/lab_pin.sym} 1620 930 2 0 {name=l84 lab=gp1}
C {devices/lab_pin.sym} 1620 870 2 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1620 900 2 0 {name=l86 lab=vdd}
T {turns the leg off} 1540 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=M22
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
C {devices/lab_pin.sym} 1980 900 0 0 {name=l87 lab=trim1}
C {devices/lab_pin.sym} 2020 870 2 0 {name=l88 lab=gp1}
C {devices/lab_pin.sym} 2020 930 2 0 {name=l89 lab=vbp}
C {devices/lab_pin.sym} 2020 900 2 0 {name=l90 lab=vss}
T {passes vbp, static} 1940 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M23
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
C {devices/lab_pin.sym} -20 1200 0 0 {name=l91 lab=trimb1}
C {devices/lab_pin.sym} 20 1230 2 0 {name=l92 lab=gp1}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l93 lab=vbp}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l94 lab=vdd}
T {passes vbp, static} -60 1250 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 400 1200 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 1200 0 0 {name=l95 lab=trim1}
C {devices/lab_pin.sym} 440 1200 2 0 {name=l96 lab=trimb1}
T {trim complement, static} 340 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1200 0 0 {name=M24
L=4.0
W=4.0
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
C {devices/lab_pin.sym} 780 1200 0 0 {name=l97 lab=gp2}
C {devices/lab_pin.sym} 820 1230 2 0 {name=l98 lab=xu}
C {devices/lab_pin.sym} 820 1170 2 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 820 1200 2 0 {name=l100 lab=vdd}
T {trim leg 2, 4 units, gate switched} 740 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M25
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
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l101 lab=trim2}
C {devices/lab_pin.sym} 1220 1230 2 0 {name=l102 lab=gp2}
C {devices/lab_pin.sym} 1220 1170 2 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 1220 1200 2 0 {name=l104 lab=vdd}
T {turns the leg off} 1140 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=M26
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
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l105 lab=trim2}
C {devices/lab_pin.sym} 1620 1170 2 0 {name=l106 lab=gp2}
C {devices/lab_pin.sym} 1620 1230 2 0 {name=l107 lab=vbp}
C {devices/lab_pin.sym} 1620 1200 2 0 {name=l108 lab=vss}
T {passes vbp, static} 1540 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=M27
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
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l109 lab=trimb2}
C {devices/lab_pin.sym} 2020 1230 2 0 {name=l110 lab=gp2}
C {devices/lab_pin.sym} 2020 1170 2 0 {name=l111 lab=vbp}
C {devices/lab_pin.sym} 2020 1200 2 0 {name=l112 lab=vdd}
T {passes vbp, static} 1940 1250 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 0 1500 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 1500 0 0 {name=l113 lab=trim2}
C {devices/lab_pin.sym} 40 1500 2 0 {name=l114 lab=trimb2}
T {trim complement, static} -60 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1500 0 0 {name=M28
L=4.0
W=4.0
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
C {devices/lab_pin.sym} 380 1500 0 0 {name=l115 lab=gp3}
C {devices/lab_pin.sym} 420 1530 2 0 {name=l116 lab=xu}
C {devices/lab_pin.sym} 420 1470 2 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 420 1500 2 0 {name=l118 lab=vdd}
T {trim leg 3, 8 units, gate switched} 340 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=M29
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
C {devices/lab_pin.sym} 780 1500 0 0 {name=l119 lab=trim3}
C {devices/lab_pin.sym} 820 1530 2 0 {name=l120 lab=gp3}
C {devices/lab_pin.sym} 820 1470 2 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 820 1500 2 0 {name=l122 lab=vdd}
T {turns the leg off} 740 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=M30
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
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l123 lab=trim3}
C {devices/lab_pin.sym} 1220 1470 2 0 {name=l124 lab=gp3}
C {devices/lab_pin.sym} 1220 1530 2 0 {name=l125 lab=vbp}
C {devices/lab_pin.sym} 1220 1500 2 0 {name=l126 lab=vss}
T {passes vbp, static} 1140 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=M31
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
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l127 lab=trimb3}
C {devices/lab_pin.sym} 1620 1530 2 0 {name=l128 lab=gp3}
C {devices/lab_pin.sym} 1620 1470 2 0 {name=l129 lab=vbp}
C {devices/lab_pin.sym} 1620 1500 2 0 {name=l130 lab=vdd}
T {passes vbp, static} 1540 1550 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 2000 1500 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1960 1500 0 0 {name=l131 lab=trim3}
C {devices/lab_pin.sym} 2040 1500 2 0 {name=l132 lab=trimb3}
T {trim complement, static} 1940 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M39
L=0.15
W=2.5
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
C {devices/lab_pin.sym} -20 1800 0 0 {name=l133 lab=upb}
C {devices/lab_pin.sym} 20 1830 2 0 {name=l134 lab=upn}
C {devices/lab_pin.sym} 20 1770 2 0 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 20 1800 2 0 {name=l136 lab=vdd}
T {local complement of upb, 2.5/1.25: the smallest size left the up dummy half on at vctrl vdd - 0.45 V, and 4/2 put the null lead at -8.6 ps (tt, -40 C), past the trim's reach} -60 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=M40
L=0.15
W=1.25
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
C {devices/lab_pin.sym} 380 1800 0 0 {name=l137 lab=upb}
C {devices/lab_pin.sym} 420 1770 2 0 {name=l138 lab=upn}
C {devices/lab_pin.sym} 420 1830 2 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 420 1800 2 0 {name=l140 lab=vss}
T {local complement, pull-down} 340 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=M41
L=0.15
W=2.5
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
C {devices/lab_pin.sym} 780 1800 0 0 {name=l141 lab=dnb}
C {devices/lab_pin.sym} 820 1830 2 0 {name=l142 lab=dnn}
C {devices/lab_pin.sym} 820 1770 2 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 820 1800 2 0 {name=l144 lab=vdd}
T {local complement of dnb, 2.5/1.25: at 2/1 the down dummy closed late in the middle of the window} 740 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=M42
L=0.15
W=1.25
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
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l145 lab=dnb}
C {devices/lab_pin.sym} 1220 1770 2 0 {name=l146 lab=dnn}
C {devices/lab_pin.sym} 1220 1830 2 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1220 1800 2 0 {name=l148 lab=vss}
T {local complement, pull-down} 1140 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1800 0 0 {name=M33
L=0.35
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
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l149 lab=upb}
C {devices/lab_pin.sym} 1620 1830 2 0 {name=l150 lab=vctrl}
C {devices/lab_pin.sym} 1620 1770 2 0 {name=l151 lab=pc}
C {devices/lab_pin.sym} 1620 1800 2 0 {name=l152 lab=vdd}
T {up switch, pmos half: 8/0.35, 4 um dropped enough at ss to pull code 15 down to 11.6 %} 1540 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=M37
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
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l153 lab=upn}
C {devices/lab_pin.sym} 2020 1770 2 0 {name=l154 lab=vctrl}
C {devices/lab_pin.sym} 2020 1830 2 0 {name=l155 lab=pc}
C {devices/lab_pin.sym} 2020 1800 2 0 {name=l156 lab=vss}
T {up switch, nmos half: 1.5 um, which balances the down nmos half at the bottom of the window (1 um left the train null 7 ps off at vctrl 0.5 V, tt, -40 C)} 1940 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2100 0 0 {name=M34
L=0.35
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
C {devices/lab_pin.sym} -20 2100 0 0 {name=l157 lab=upn}
C {devices/lab_pin.sym} 20 2130 2 0 {name=l158 lab=vrep}
C {devices/lab_pin.sym} 20 2070 2 0 {name=l159 lab=pc}
C {devices/lab_pin.sym} 20 2100 2 0 {name=l160 lab=vdd}
T {up dummy, as M33} -60 2150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2100 0 0 {name=M38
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
C {devices/lab_pin.sym} 380 2100 0 0 {name=l161 lab=upb}
C {devices/lab_pin.sym} 420 2070 2 0 {name=l162 lab=vrep}
C {devices/lab_pin.sym} 420 2130 2 0 {name=l163 lab=pc}
C {devices/lab_pin.sym} 420 2100 2 0 {name=l164 lab=vss}
T {up dummy, as M37} 340 2150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2100 0 0 {name=M35
L=0.35
W=4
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
C {devices/lab_pin.sym} 780 2100 0 0 {name=l165 lab=dnb}
C {devices/lab_pin.sym} 820 2130 2 0 {name=l166 lab=vctrl}
C {devices/lab_pin.sym} 820 2070 2 0 {name=l167 lab=pn}
C {devices/lab_pin.sym} 820 2100 2 0 {name=l168 lab=vctrl}
T {down switch, pmos half: 4 um, half the up width, body on vctrl in its own well: with the body at vdd the pmos was weak at mid-window at ss_cold and the train null moved by 9 ps} 740 2150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=M11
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
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l169 lab=dnn}
C {devices/lab_pin.sym} 1220 2070 2 0 {name=l170 lab=vctrl}
C {devices/lab_pin.sym} 1220 2130 2 0 {name=l171 lab=pn}
C {devices/lab_pin.sym} 1220 2100 2 0 {name=l172 lab=vss}
T {down switch, nmos half: 2 um; with 1 um the train null at vctrl 0.5 V sat 11 ps from the one at 0.9 V (ss_cold, -40 C)} 1140 2150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2100 0 0 {name=M36
L=0.35
W=4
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
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l173 lab=dnn}
C {devices/lab_pin.sym} 1620 2130 2 0 {name=l174 lab=vrep}
C {devices/lab_pin.sym} 1620 2070 2 0 {name=l175 lab=pn}
C {devices/lab_pin.sym} 1620 2100 2 0 {name=l176 lab=vrep}
T {down dummy, as M35, body on vrep in its own well} 1540 2150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2100 0 0 {name=M12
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
C {devices/lab_pin.sym} 1980 2100 0 0 {name=l177 lab=dnb}
C {devices/lab_pin.sym} 2020 2070 2 0 {name=l178 lab=vrep}
C {devices/lab_pin.sym} 2020 2130 2 0 {name=l179 lab=pn}
C {devices/lab_pin.sym} 2020 2100 2 0 {name=l180 lab=vss}
T {down dummy, as M11} 1940 2150 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 2400 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l181 lab=pc}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l182 lab=vss}
T {estimate, up steering node wire} -60 2450 0 0 0.15 0.15 {}
C {devices/capa.sym} 400 2400 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 2370 0 0 {name=l183 lab=pn}
C {devices/lab_pin.sym} 400 2430 0 0 {name=l184 lab=vss}
T {estimate, down steering node wire} 340 2450 0 0 0.15 0.15 {}
