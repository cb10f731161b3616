v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=vsense}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=vrep}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=ibias}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=vbp}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=vcp}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=vcn}
C {devices/iopin.sym} -400 -120 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 -80 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1
L=1
W=4
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=vsense}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l2 lab=f1p}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=tn}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=vss}
T {nmos input pair, lvt: works from vctrl 0.55 V up} -60 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MN2
L=1
W=4
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 lab=vctrl}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l6 lab=f2p}
C {devices/lab_pin.sym} 420 30 2 0 {name=l7 lab=tn}
C {devices/lab_pin.sym} 420 0 2 0 {name=l8 lab=vss}
T {nmos input pair} 340 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MTN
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
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 lab=ibias}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l10 lab=tn}
C {devices/lab_pin.sym} 820 30 2 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 0 2 0 {name=l12 lab=vss}
T {tail, 9 pump units (about 18 uA): at 3 units the loop's unity gain was 4 to 17 MHz and vrep fell 0.5 V behind an acquisition ramp} 740 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MP1
L=1
W=4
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
C {devices/lab_pin.sym} 1180 0 0 0 {name=l13 lab=vsense}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l14 lab=f1n}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l15 lab=tp}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l16 lab=vdd}
T {pmos input pair, lvt: works up to vctrl 0.9 V at ss} 1140 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MP2
L=1
W=4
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
C {devices/lab_pin.sym} 1580 0 0 0 {name=l17 lab=vctrl}
C {devices/lab_pin.sym} 1620 30 2 0 {name=l18 lab=f2n}
C {devices/lab_pin.sym} 1620 -30 2 0 {name=l19 lab=tp}
C {devices/lab_pin.sym} 1620 0 2 0 {name=l20 lab=vdd}
T {pmos input pair} 1540 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MTP
L=4.0
W=4.0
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
C {devices/lab_pin.sym} 1980 0 0 0 {name=l21 lab=vbp}
C {devices/lab_pin.sym} 2020 30 2 0 {name=l22 lab=tp}
C {devices/lab_pin.sym} 2020 -30 2 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 2020 0 2 0 {name=l24 lab=vdd}
T {tail, 9 pump units} 1940 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MS1
L=4.0
W=4.0
nf=1
mult=15
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -20 300 0 0 {name=l25 lab=vbp}
C {devices/lab_pin.sym} 20 330 2 0 {name=l26 lab=f1p}
C {devices/lab_pin.sym} 20 270 2 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 300 2 0 {name=l28 lab=vdd}
T {fold source, 15 units: more than a whole tail} -60 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=MS2
L=4.0
W=4.0
nf=1
mult=15
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 380 300 0 0 {name=l29 lab=vbp}
C {devices/lab_pin.sym} 420 330 2 0 {name=l30 lab=f2p}
C {devices/lab_pin.sym} 420 270 2 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 420 300 2 0 {name=l32 lab=vdd}
T {fold source} 340 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=MC1
L=1.0
W=4.0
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
C {devices/lab_pin.sym} 780 300 0 0 {name=l33 lab=vcp}
C {devices/lab_pin.sym} 820 330 2 0 {name=l34 lab=o1}
C {devices/lab_pin.sym} 820 270 2 0 {name=l35 lab=f1p}
C {devices/lab_pin.sym} 820 300 2 0 {name=l36 lab=vdd}
T {cascode on the pump vcp, at the density of M32} 740 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MC2
L=1.0
W=4.0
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
C {devices/lab_pin.sym} 1180 300 0 0 {name=l37 lab=vcp}
C {devices/lab_pin.sym} 1220 330 2 0 {name=l38 lab=o2}
C {devices/lab_pin.sym} 1220 270 2 0 {name=l39 lab=f2p}
C {devices/lab_pin.sym} 1220 300 2 0 {name=l40 lab=vdd}
T {cascode} 1140 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MD1
L=0.5
W=3
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l41 lab=vcn}
C {devices/lab_pin.sym} 1620 270 2 0 {name=l42 lab=o1}
C {devices/lab_pin.sym} 1620 330 2 0 {name=l43 lab=f1n}
C {devices/lab_pin.sym} 1620 300 2 0 {name=l44 lab=vss}
T {cascode on the pump vcn, at the density of M9} 1540 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MD2
L=0.5
W=3
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l45 lab=vcn}
C {devices/lab_pin.sym} 2020 270 2 0 {name=l46 lab=o2}
C {devices/lab_pin.sym} 2020 330 2 0 {name=l47 lab=f2n}
C {devices/lab_pin.sym} 2020 300 2 0 {name=l48 lab=vss}
T {cascode} 1940 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MB1
L=1.0
W=1.5
nf=1
mult=15
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 600 0 0 {name=l49 lab=o1}
C {devices/lab_pin.sym} 20 570 2 0 {name=l50 lab=f1n}
C {devices/lab_pin.sym} 20 630 2 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 600 2 0 {name=l52 lab=vss}
T {mirror, gate on the cascode drain (low-voltage cascode)} -60 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MB2
L=1.0
W=1.5
nf=1
mult=15
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 600 0 0 {name=l53 lab=o1}
C {devices/lab_pin.sym} 420 570 2 0 {name=l54 lab=f2n}
C {devices/lab_pin.sym} 420 630 2 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 420 600 2 0 {name=l56 lab=vss}
T {mirror} 340 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MOP
L=0.35
W=48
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
C {devices/lab_pin.sym} 780 600 0 0 {name=l57 lab=o2}
C {devices/lab_pin.sym} 820 630 2 0 {name=l58 lab=vrep}
C {devices/lab_pin.sym} 820 570 2 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 820 600 2 0 {name=l60 lab=vdd}
T {output: regular vt puts o2 near mid-supply at every corner, which keeps the cascodes saturated} 740 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MON
L=1.0
W=1.5
nf=1
mult=100
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l61 lab=ibias}
C {devices/lab_pin.sym} 1220 570 2 0 {name=l62 lab=xs}
C {devices/lab_pin.sym} 1220 630 2 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1220 600 2 0 {name=l64 lab=vss}
T {output sink, 100 units (about 210 uA): sinks the whole up current and pulls vrep's 4 pF down faster than a falling acquisition ramp} 1140 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MNC
L=0.5
W=3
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
C {devices/lab_pin.sym} 1580 600 0 0 {name=l65 lab=vcn}
C {devices/lab_pin.sym} 1620 570 2 0 {name=l66 lab=vrep}
C {devices/lab_pin.sym} 1620 630 2 0 {name=l67 lab=xs}
C {devices/lab_pin.sym} 1620 600 2 0 {name=l68 lab=vss}
T {sink cascode at the density of M9: keeps vrep steps off the pump ibias gate} 1540 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 600 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 570 0 0 {name=l69 lab=o2}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l70 lab=z}
T {Miller, about 1 pF} 1940 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=RZ
W=0.35
L=4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 870 0 0 {name=l71 lab=z}
C {devices/lab_pin.sym} 0 930 0 0 {name=l72 lab=vrep}
C {devices/lab_pin.sym} -20 900 0 0 {name=l73 lab=vss}
T {nulling resistor, about 3.7 k, moves the zero into the left half-plane} -60 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 900 0 0 {name=CD model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 870 0 0 {name=l74 lab=vrep}
C {devices/lab_pin.sym} 400 930 0 0 {name=l75 lab=vss}
T {decoupling, about 4 pF: 100 ohm at 400 MHz} 340 950 0 0 0.15 0.15 {}
