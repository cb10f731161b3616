v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -360 0 0 {name=p1 lab=ref_clk}
C {devices/iopin.sym} -600 -320 0 0 {name=p2 lab=iclamp}
C {devices/iopin.sym} -600 -280 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -600 -240 0 0 {name=p4 lab=vss}
C {sky130_stdcells/inv_1.sym} 200 -100 0 0 {name=xi1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 160 -100 0 0 {name=l1 lab=ref_clk}
C {devices/lab_pin.sym} 240 -100 0 0 {name=l2 lab=ckb}
C {sky130_stdcells/inv_1.sym} 500 -100 0 0 {name=xi2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 460 -100 0 0 {name=l3 lab=ckb}
C {devices/lab_pin.sym} 540 -100 0 0 {name=l4 lab=ck}
C {sky130_stdcells/nor2_1.sym} 800 -100 0 0 {name=xn1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 740 -120 0 0 {name=l5 lab=ckb}
C {devices/lab_pin.sym} 740 -80 0 0 {name=l6 lab=p2d}
C {devices/lab_pin.sym} 860 -100 0 0 {name=l7 lab=p1}
T {p1 high with ref_clk, never with p2} 870 -150 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1100 -100 0 0 {name=xn2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1040 -120 0 0 {name=l8 lab=ck}
C {devices/lab_pin.sym} 1040 -80 0 0 {name=l9 lab=p1d}
C {devices/lab_pin.sym} 1160 -100 0 0 {name=l10 lab=p2}
C {sky130_stdcells/inv_1.sym} 1400 -100 0 0 {name=xd1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1360 -100 0 0 {name=l11 lab=p1}
C {devices/lab_pin.sym} 1440 -100 0 0 {name=l12 lab=p1b}
T {two gates of non-overlap} 1470 -150 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1700 -100 0 0 {name=xd2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1660 -100 0 0 {name=l13 lab=p1b}
C {devices/lab_pin.sym} 1740 -100 0 0 {name=l14 lab=p1d}
C {sky130_stdcells/inv_1.sym} 2000 -100 0 0 {name=xd3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1960 -100 0 0 {name=l15 lab=p2}
C {devices/lab_pin.sym} 2040 -100 0 0 {name=l16 lab=p2b}
C {sky130_stdcells/inv_1.sym} 2300 -100 0 0 {name=xd4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2260 -100 0 0 {name=l17 lab=p2b}
C {devices/lab_pin.sym} 2340 -100 0 0 {name=l18 lab=p2d}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -100 0 0 {name=MS1A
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
C {devices/lab_pin.sym} 2580 -100 0 0 {name=l19 lab=p1}
C {devices/lab_pin.sym} 2620 -130 0 0 {name=l20 lab=topa}
C {devices/lab_pin.sym} 2620 -70 0 0 {name=l21 lab=na}
C {devices/lab_pin.sym} 2620 -100 0 0 {name=l22 lab=vss}
T {W 2: settles its 25 fF within a tenth of the half period at ss} 2640 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -100 0 0 {name=MS2A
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
C {devices/lab_pin.sym} 2880 -100 0 0 {name=l23 lab=p2}
C {devices/lab_pin.sym} 2920 -130 0 0 {name=l24 lab=topa}
C {devices/lab_pin.sym} 2920 -70 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 2920 -100 0 0 {name=l26 lab=vss}
T {as MS1A} 2940 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 150 0 0 {name=CscA model=cap_mim_m3_1 W=3.25 L=3.25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 120 0 0 {name=l27 lab=topa}
C {devices/lab_pin.sym} 200 180 0 0 {name=l28 lab=vss}
T {3.25 x 3.25 each: I = f (CscA + CscB) V(na), about 16.5 uA at tt; sized with the line so that the slow end stays over 1.2 T at 85 C; MIM, like the tap load CLp} 230 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=MS1B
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
C {devices/lab_pin.sym} 480 150 0 0 {name=l29 lab=p2}
C {devices/lab_pin.sym} 520 120 0 0 {name=l30 lab=topb}
C {devices/lab_pin.sym} 520 180 0 0 {name=l31 lab=na}
C {devices/lab_pin.sym} 520 150 0 0 {name=l32 lab=vss}
T {B draws on the other half period, so na sees half the packet twice as often} 540 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MS2B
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
C {devices/lab_pin.sym} 780 150 0 0 {name=l33 lab=p1}
C {devices/lab_pin.sym} 820 120 0 0 {name=l34 lab=topb}
C {devices/lab_pin.sym} 820 180 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 820 150 0 0 {name=l36 lab=vss}
T {as MS1A} 840 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 150 0 0 {name=CscB model=cap_mim_m3_1 W=3.25 L=3.25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 120 0 0 {name=l37 lab=topb}
C {devices/lab_pin.sym} 1100 180 0 0 {name=l38 lab=vss}
T {as CscA} 1130 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 150 0 0 {name=Cf model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 120 0 0 {name=l39 lab=na}
C {devices/lab_pin.sym} 1400 180 0 0 {name=l40 lab=vss}
T {first pole, 0.6 pF: one packet moves na by 5%} 1430 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 150 0 0 {name=Cb model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 120 0 0 {name=l41 lab=nb}
C {devices/lab_pin.sym} 1700 180 0 0 {name=l42 lab=vss}
T {1.8 pF, three times Cf: the loop through MR2 and MR1 is damped only while Cb exceeds Cf} 1730 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 150 0 0 {name=MR1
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
C {devices/lab_pin.sym} 1980 150 0 0 {name=l43 lab=na}
C {devices/lab_pin.sym} 2020 120 0 0 {name=l44 lab=nb}
C {devices/lab_pin.sym} 2020 180 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 2020 150 0 0 {name=l46 lab=vss}
T {copy of the element's pull-down switch: V(na) is its trip voltage} 2040 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 150 0 0 {name=MR2
L=0.5
W=48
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
C {devices/lab_pin.sym} 2280 150 0 0 {name=l47 lab=nb}
C {devices/lab_pin.sym} 2320 120 0 0 {name=l48 lab=nc}
C {devices/lab_pin.sym} 2320 180 0 0 {name=l49 lab=na}
C {devices/lab_pin.sym} 2320 150 0 0 {name=l50 lab=vss}
T {wide lvt follower leaves MR3 its headroom at 1.62 V} 2340 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 150 0 0 {name=MR3
L=1
W=32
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
C {devices/lab_pin.sym} 2580 150 0 0 {name=l51 lab=nc}
C {devices/lab_pin.sym} 2620 120 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 2620 180 0 0 {name=l53 lab=nb}
C {devices/lab_pin.sym} 2620 150 0 0 {name=l54 lab=vdd}
T {W 32: source-gate near threshold for headroom; still short at ss, 1.62 V, -40 C} 2640 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 150 0 0 {name=MR4
L=1
W=32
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
C {devices/lab_pin.sym} 2880 150 0 0 {name=l55 lab=nc}
C {devices/lab_pin.sym} 2920 120 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 2920 180 0 0 {name=l57 lab=nc}
C {devices/lab_pin.sym} 2920 150 0 0 {name=l58 lab=vdd}
T {as MR3} 2940 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MT1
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
C {devices/lab_pin.sym} 180 400 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 220 370 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 220 430 0 0 {name=l61 lab=ns}
C {devices/lab_pin.sym} 220 400 0 0 {name=l62 lab=vdd}
T {weak pull-up, about 1 uA} 240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MT2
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
C {devices/lab_pin.sym} 480 400 0 0 {name=l63 lab=na}
C {devices/lab_pin.sym} 520 370 0 0 {name=l64 lab=ns}
C {devices/lab_pin.sym} 520 430 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 520 400 0 0 {name=l66 lab=vss}
T {turns the start-up off once na rises} 540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MT3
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
C {devices/lab_pin.sym} 780 400 0 0 {name=l67 lab=ns}
C {devices/lab_pin.sym} 820 370 0 0 {name=l68 lab=nc}
C {devices/lab_pin.sym} 820 430 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 820 400 0 0 {name=l70 lab=vss}
T {L 10: a small kick} 840 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 400 0 0 {name=Rf
W=0.35
L=12.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 370 0 0 {name=l71 lab=nc}
C {devices/lab_pin.sym} 1100 430 0 0 {name=l72 lab=ng}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l73 lab=vss}
T {second pole with Cg, about 10 ns} 1130 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 400 0 0 {name=Cg model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 370 0 0 {name=l74 lab=ng}
C {devices/lab_pin.sym} 1400 430 0 0 {name=l75 lab=vdd}
T {to vdd, so a supply step leaves the gate drive alone} 1430 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 400 0 0 {name=MO
L=1
W=32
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
C {devices/lab_pin.sym} 1680 400 0 0 {name=l76 lab=ng}
C {devices/lab_pin.sym} 1720 370 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1720 430 0 0 {name=l78 lab=iclamp}
C {devices/lab_pin.sym} 1720 400 0 0 {name=l79 lab=vdd}
T {1:1 into the bias mirror's input diode} 1740 350 0 0 0.2 0.2 {}
T {Clock-stopped detector: while ref_clk runs, Cd empties idle every period, so stop stays low.} 200 530 0 0 0.25 0.25 {}
T {With ref_clk stopped at either level idle rises, MOFF loads na and the loop holds more than its running current,} 200 555 0 0 0.25 0.25 {}
T {so after a restart the current settles from above and the line never starts slower than its clamped end.} 200 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 650 0 0 {name=Cd model=cap_mim_m3_1 W=3.43 L=3.43 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 620 0 0 {name=l180 lab=dt}
C {devices/lab_pin.sym} 200 680 0 0 {name=l181 lab=vss}
T {3.43 x 3.43, about 25 fF: empties idle each period, so about 1 uA from MDP leaves idle near 0.1 V} 230 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 650 0 0 {name=MD1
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
C {devices/lab_pin.sym} 480 650 0 0 {name=l182 lab=p1}
C {devices/lab_pin.sym} 520 620 0 0 {name=l183 lab=dt}
C {devices/lab_pin.sym} 520 680 0 0 {name=l184 lab=idle}
C {devices/lab_pin.sym} 520 650 0 0 {name=l185 lab=vss}
T {minimum: a detector, not a reference} 540 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 650 0 0 {name=MD2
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
C {devices/lab_pin.sym} 780 650 0 0 {name=l186 lab=p2}
C {devices/lab_pin.sym} 820 620 0 0 {name=l187 lab=dt}
C {devices/lab_pin.sym} 820 680 0 0 {name=l188 lab=vss}
C {devices/lab_pin.sym} 820 650 0 0 {name=l189 lab=vss}
T {as MD1} 840 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 650 0 0 {name=MDP
L=20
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
C {devices/lab_pin.sym} 1080 650 0 0 {name=l190 lab=vss}
C {devices/lab_pin.sym} 1120 620 0 0 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 1120 680 0 0 {name=l192 lab=idle}
C {devices/lab_pin.sym} 1120 650 0 0 {name=l193 lab=vdd}
T {L 20: idle stays under 0.2 V while running} 1140 600 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1400 650 0 0 {name=xs1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1360 650 0 0 {name=l194 lab=idle}
C {devices/lab_pin.sym} 1440 650 0 0 {name=l195 lab=idle_b}
C {sky130_stdcells/inv_1.sym} 1700 650 0 0 {name=xs2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1660 650 0 0 {name=l196 lab=idle_b}
C {devices/lab_pin.sym} 1740 650 0 0 {name=l197 lab=stop}
T {square up idle, so MOFF is fully off while running} 1400 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 650 0 0 {name=MOFF
L=1.5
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
C {devices/lab_pin.sym} 1980 650 0 0 {name=l198 lab=stop}
C {devices/lab_pin.sym} 2020 620 0 0 {name=l199 lab=na}
C {devices/lab_pin.sym} 2020 680 0 0 {name=l200 lab=vss}
C {devices/lab_pin.sym} 2020 650 0 0 {name=l201 lab=vss}
T {1 to 4 times the running current through na when stopped} 2040 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2000 800 0 0 {name=RV
W=0.35
L=240
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 770 0 0 {name=l214 lab=vdd}
C {devices/lab_pin.sym} 2000 830 0 0 {name=l215 lab=iclamp}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l216 lab=vss}
T {Supply share: (vdd - V(iclamp)) / RV, 0.54 to 0.79 uA at ff, 0.44 to 0.65 at tt, 0.37 to 0.55 at ss, so the element's} 1740 720 0 0 0.2 0.2 {}
T {slow-end current keeps ahead of the strings' drag, which grows with vdd and falls with R.} 1740 745 0 0 0.2 0.2 {}
T {No diode in series: one that held ss, 1.98 V, 85 C over 1.2 T starved ff, 1.62 V, -40 C, and the line stopped there.} 1740 860 0 0 0.2 0.2 {}
T {RV: xhigh_po L 240, about 1.4 M, low at ff as the strings are; at L 220 ss, 1.98 V, 85 C read 1.2036 T, at L 240 1.206 T.} 1740 885 0 0 0.2 0.2 {}
