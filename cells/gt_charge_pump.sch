v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=upb}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=dnb}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=trim0}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=trim1}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=trim2}
C {devices/ipin.sym} -400 -120 0 0 {name=p8 lab=trim3}
C {devices/iopin.sym} -400 -80 0 0 {name=p9 lab=ibias}
C {devices/iopin.sym} -400 -40 0 0 {name=p10 lab=vctrl}
C {devices/iopin.sym} -400 0 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=3 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vcn}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=xr}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=vss}
T {reference cascode, drain tied to the bottom gate (wide swing), same density as M7 and M9} -60 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=1.0 W=1.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l5 lab=xr}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 420 30 2 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 0 2 0 {name=l8 lab=vss}
T {reference, 8 units of 1.5/1, unit about ibias/8} 340 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=1.0 W=1.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l9 lab=vcp}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 820 30 2 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 0 2 0 {name=l12 lab=vss}
T {feeds the vcp diode with ibias, so the bias branch recovers fast} 740 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M4 L=2.0 W=0.8 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l13 lab=vcp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=vcp}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l16 lab=vdd}
T {vcp diode, W/L 0.4 puts the up bottom devices about 0.1 V past saturation} 1140 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=M5 L=2.0 W=0.8 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 2 0 {name=l17 lab=vcn}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=vcp}
C {devices/lab_pin.sym} 1620 -30 2 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1620 0 2 0 {name=l20 lab=vdd}
T {copies the vcp diode current into the vcn diode} 1540 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M6 L=4.0 W=1.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 2 0 {name=l21 lab=vcn}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=vcn}
C {devices/lab_pin.sym} 2020 30 2 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2020 0 2 0 {name=l24 lab=vss}
T {vcn diode, W/L 0.375 leaves the nmos bottom devices about 0.15 V} 1940 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l25 lab=vcn}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l26 lab=vss}
T {holds vcn against the kick of the down cascode drain} 2340 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 0 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -30 0 0 {name=l27 lab=vcp}
C {devices/lab_pin.sym} 2800 30 0 0 {name=l28 lab=vdd}
T {holds vcp against the kick of the up cascode drain} 2740 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M7 L=0.5 W=3 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 2 0 {name=l29 lab=vbp}
C {devices/lab_pin.sym} -20 300 0 0 {name=l30 lab=vcn}
C {devices/lab_pin.sym} 20 330 2 0 {name=l31 lab=xt}
C {devices/lab_pin.sym} 20 300 2 0 {name=l32 lab=vss}
T {transfer cascode} -60 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M8 L=1.0 W=1.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 2 0 {name=l33 lab=xt}
C {devices/lab_pin.sym} 380 300 0 0 {name=l34 lab=ibias}
C {devices/lab_pin.sym} 420 330 2 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 420 300 2 0 {name=l36 lab=vss}
T {transfer to the pmos side, 8 units} 340 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M9 L=0.5 W=3 nf=1 mult=25 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 2 0 {name=l37 lab=pn}
C {devices/lab_pin.sym} 780 300 0 0 {name=l38 lab=vcn}
C {devices/lab_pin.sym} 820 330 2 0 {name=l39 lab=xd}
C {devices/lab_pin.sym} 820 300 2 0 {name=l40 lab=vss}
T {one shared down cascode, kept small so pn settles fast} 740 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M10 L=1.0 W=1.5 nf=1 mult=50 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 2 0 {name=l41 lab=xd}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l42 lab=ibias}
C {devices/lab_pin.sym} 1220 330 2 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1220 300 2 0 {name=l44 lab=vss}
T {down source, 50 units} 1140 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M11 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 2 0 {name=l45 lab=vctrl}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l46 lab=dn}
C {devices/lab_pin.sym} 1620 330 2 0 {name=l47 lab=pn}
C {devices/lab_pin.sym} 1620 300 2 0 {name=l48 lab=vss}
T {down switch, wide for headroom at vctrl 0.3 V} 1540 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M12 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 2 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l50 lab=dnb}
C {devices/lab_pin.sym} 2020 330 2 0 {name=l51 lab=pn}
C {devices/lab_pin.sym} 2020 300 2 0 {name=l52 lab=vss}
T {down steering dummy, same size as M11} 1940 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=M13 L=4.0 W=4.0 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 630 2 0 {name=l53 lab=xp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l54 lab=vbp}
C {devices/lab_pin.sym} 20 570 2 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 20 600 2 0 {name=l56 lab=vdd}
T {reference, 8 units of 4/4 lvt: lvt for ss headroom, long for low output conductance} -60 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=M14 L=1.0 W=4.0 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 630 2 0 {name=l57 lab=vbp}
C {devices/lab_pin.sym} 380 600 0 0 {name=l58 lab=vcp}
C {devices/lab_pin.sym} 420 570 2 0 {name=l59 lab=xp}
C {devices/lab_pin.sym} 420 600 2 0 {name=l60 lab=vdd}
T {reference cascode, drain tied to the bottom gate (wide swing), same density as M32} 340 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=M15 L=4.0 W=4.0 nf=1 mult=42 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 630 2 0 {name=l61 lab=xu}
C {devices/lab_pin.sym} 780 600 0 0 {name=l62 lab=vbp}
C {devices/lab_pin.sym} 820 570 2 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 820 600 2 0 {name=l64 lab=vdd}
T {up base, 42 units: -16 % against 50 down units} 740 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=M16 L=4.0 W=4.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 2 0 {name=l65 lab=xu}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l66 lab=gp0}
C {devices/lab_pin.sym} 1220 570 2 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1220 600 2 0 {name=l68 lab=vdd}
T {trim leg 0, 1 unit, gate switched} 1140 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 630 2 0 {name=l69 lab=gp0}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l70 lab=trim0}
C {devices/lab_pin.sym} 1620 570 2 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1620 600 2 0 {name=l72 lab=vdd}
T {turns the leg off} 1540 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 2 0 {name=l73 lab=gp0}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l74 lab=trim0}
C {devices/lab_pin.sym} 2020 630 2 0 {name=l75 lab=vbp}
C {devices/lab_pin.sym} 2020 600 2 0 {name=l76 lab=vss}
T {passes vbp, static} 1940 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 630 2 0 {name=l77 lab=gp0}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l78 lab=trimb0}
C {devices/lab_pin.sym} 2420 570 2 0 {name=l79 lab=vbp}
C {devices/lab_pin.sym} 2420 600 2 0 {name=l80 lab=vdd}
T {passes vbp, static} 2340 650 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 2800 600 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2760 600 0 0 {name=l81 lab=trim0}
C {devices/lab_pin.sym} 2840 600 2 0 {name=l82 lab=trimb0}
T {trim complement, static} 2740 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=M20 L=4.0 W=4.0 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 930 2 0 {name=l83 lab=xu}
C {devices/lab_pin.sym} -20 900 0 0 {name=l84 lab=gp1}
C {devices/lab_pin.sym} 20 870 2 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 20 900 2 0 {name=l86 lab=vdd}
T {trim leg 1, 2 units, gate switched} -60 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 930 2 0 {name=l87 lab=gp1}
C {devices/lab_pin.sym} 380 900 0 0 {name=l88 lab=trim1}
C {devices/lab_pin.sym} 420 870 2 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 420 900 2 0 {name=l90 lab=vdd}
T {turns the leg off} 340 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 2 0 {name=l91 lab=gp1}
C {devices/lab_pin.sym} 780 900 0 0 {name=l92 lab=trim1}
C {devices/lab_pin.sym} 820 930 2 0 {name=l93 lab=vbp}
C {devices/lab_pin.sym} 820 900 2 0 {name=l94 lab=vss}
T {passes vbp, static} 740 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 2 0 {name=l95 lab=gp1}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l96 lab=trimb1}
C {devices/lab_pin.sym} 1220 870 2 0 {name=l97 lab=vbp}
C {devices/lab_pin.sym} 1220 900 2 0 {name=l98 lab=vdd}
T {passes vbp, static} 1140 950 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1600 900 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1560 900 0 0 {name=l99 lab=trim1}
C {devices/lab_pin.sym} 1640 900 2 0 {name=l100 lab=trimb1}
T {trim complement, static} 1540 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=M24 L=4.0 W=4.0 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 2 0 {name=l101 lab=xu}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l102 lab=gp2}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l104 lab=vdd}
T {trim leg 2, 4 units, gate switched} -60 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1230 2 0 {name=l105 lab=gp2}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l106 lab=trim2}
C {devices/lab_pin.sym} 420 1170 2 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 420 1200 2 0 {name=l108 lab=vdd}
T {turns the leg off} 340 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 2 0 {name=l109 lab=gp2}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l110 lab=trim2}
C {devices/lab_pin.sym} 820 1230 2 0 {name=l111 lab=vbp}
C {devices/lab_pin.sym} 820 1200 2 0 {name=l112 lab=vss}
T {passes vbp, static} 740 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1230 2 0 {name=l113 lab=gp2}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l114 lab=trimb2}
C {devices/lab_pin.sym} 1220 1170 2 0 {name=l115 lab=vbp}
C {devices/lab_pin.sym} 1220 1200 2 0 {name=l116 lab=vdd}
T {passes vbp, static} 1140 1250 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1600 1200 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1560 1200 0 0 {name=l117 lab=trim2}
C {devices/lab_pin.sym} 1640 1200 2 0 {name=l118 lab=trimb2}
T {trim complement, static} 1540 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=M28 L=4.0 W=4.0 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 2 0 {name=l119 lab=xu}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l120 lab=gp3}
C {devices/lab_pin.sym} 20 1470 2 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 20 1500 2 0 {name=l122 lab=vdd}
T {trim leg 3, 8 units, gate switched} -60 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1530 2 0 {name=l123 lab=gp3}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l124 lab=trim3}
C {devices/lab_pin.sym} 420 1470 2 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 420 1500 2 0 {name=l126 lab=vdd}
T {turns the leg off} 340 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 2 0 {name=l127 lab=gp3}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l128 lab=trim3}
C {devices/lab_pin.sym} 820 1530 2 0 {name=l129 lab=vbp}
C {devices/lab_pin.sym} 820 1500 2 0 {name=l130 lab=vss}
T {passes vbp, static} 740 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1530 2 0 {name=l131 lab=gp3}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l132 lab=trimb3}
C {devices/lab_pin.sym} 1220 1470 2 0 {name=l133 lab=vbp}
C {devices/lab_pin.sym} 1220 1500 2 0 {name=l134 lab=vdd}
T {passes vbp, static} 1140 1550 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1600 1500 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1560 1500 0 0 {name=l135 lab=trim3}
C {devices/lab_pin.sym} 1640 1500 2 0 {name=l136 lab=trimb3}
T {trim complement, static} 1540 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=M32 L=1.0 W=4.0 nf=1 mult=25 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 2 0 {name=l137 lab=pc}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l138 lab=vcp}
C {devices/lab_pin.sym} 20 1770 2 0 {name=l139 lab=xu}
C {devices/lab_pin.sym} 20 1800 2 0 {name=l140 lab=vdd}
T {one shared up cascode: xu stays put while pc is steered} -60 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1800 0 0 {name=M33 L=0.35 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1830 2 0 {name=l141 lab=vctrl}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l142 lab=upb}
C {devices/lab_pin.sym} 420 1770 2 0 {name=l143 lab=pc}
C {devices/lab_pin.sym} 420 1800 2 0 {name=l144 lab=vdd}
T {up switch, wide lvt: under 0.1 V drop at ss for vctrl up to 1.2 V} 340 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1800 0 0 {name=M34 L=0.35 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1830 2 0 {name=l145 lab=vss}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l146 lab=up}
C {devices/lab_pin.sym} 820 1770 2 0 {name=l147 lab=pc}
C {devices/lab_pin.sym} 820 1800 2 0 {name=l148 lab=vdd}
T {up steering dummy, same size as M33} 740 1850 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 1800 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 1770 0 0 {name=l149 lab=pc}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=l150 lab=vss}
T {estimate, up steering node wire} 1140 1850 0 0 0.15 0.15 {}
C {devices/capa.sym} 1600 1800 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 1770 0 0 {name=l151 lab=pn}
C {devices/lab_pin.sym} 1600 1830 0 0 {name=l152 lab=vss}
T {estimate, down steering node wire} 1540 1850 0 0 0.15 0.15 {}
