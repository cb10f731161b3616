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
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.35 L=20.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vbn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {about 0.3 V at 15 uA, keeps the nmos sources saturated} -60 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1 L=1.0 W=1.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l4 lab=vbn}
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 420 30 2 0 {name=l6 lab=xr}
C {devices/lab_pin.sym} 420 0 2 0 {name=l7 lab=vss}
T {reference cascode, 8 units} 340 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M2 L=1.0 W=1.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l8 lab=xr}
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 lab=vbn}
C {devices/lab_pin.sym} 820 30 2 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 820 0 2 0 {name=l11 lab=vss}
T {reference, 8 units of 1.5/1, unit about ibias/8} 740 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M3 L=1.0 W=1.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l12 lab=vcp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l13 lab=ibias}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l14 lab=xt}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l15 lab=vss}
T {transfer cascode} 1140 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M4 L=1.0 W=1.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 2 0 {name=l16 lab=xt}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l17 lab=vbn}
C {devices/lab_pin.sym} 1620 30 2 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1620 0 2 0 {name=l19 lab=vss}
T {transfer to the pmos side, 8 units} 1540 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M5 L=1.0 W=1.5 nf=1 mult=50 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 2 0 {name=l20 lab=pn}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l21 lab=ibias}
C {devices/lab_pin.sym} 2020 30 2 0 {name=l22 lab=xd}
C {devices/lab_pin.sym} 2020 0 2 0 {name=l23 lab=vss}
T {down cascode, 50 units} 1940 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M6 L=1.0 W=1.5 nf=1 mult=50 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 2 0 {name=l24 lab=xd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l25 lab=vbn}
C {devices/lab_pin.sym} 20 330 2 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 20 300 2 0 {name=l27 lab=vss}
T {down source, 50 units} -60 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M7 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 2 0 {name=l28 lab=vctrl}
C {devices/lab_pin.sym} 380 300 0 0 {name=l29 lab=dn}
C {devices/lab_pin.sym} 420 330 2 0 {name=l30 lab=pn}
C {devices/lab_pin.sym} 420 300 2 0 {name=l31 lab=vss}
T {down switch} 340 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M8 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 2 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 780 300 0 0 {name=l33 lab=dnb}
C {devices/lab_pin.sym} 820 330 2 0 {name=l34 lab=pn}
C {devices/lab_pin.sym} 820 300 2 0 {name=l35 lab=vss}
T {down steering dummy, same size as M7} 740 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=R2 W=0.35 L=12.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l36 lab=vbp}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l37 lab=vcp}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 lab=vss}
T {about 0.2 V, leaves VDS headroom for the reference cascode at ff} 1140 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 300 0 0 {name=M9 L=4.0 W=4.0 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 330 2 0 {name=l39 lab=xp}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l40 lab=vbp}
C {devices/lab_pin.sym} 1620 270 2 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1620 300 2 0 {name=l42 lab=vdd}
T {reference, 8 units of 4/4 lvt: lvt for ss headroom, W/L 1 keeps it out of weak inversion at ff} 1540 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 300 0 0 {name=M10 L=2.0 W=4.0 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 330 2 0 {name=l43 lab=vbp}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l44 lab=vcp}
C {devices/lab_pin.sym} 2020 270 2 0 {name=l45 lab=xp}
C {devices/lab_pin.sym} 2020 300 2 0 {name=l46 lab=vdd}
T {reference cascode} 1940 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=M11 L=4.0 W=4.0 nf=1 mult=42 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 630 2 0 {name=l47 lab=xu}
C {devices/lab_pin.sym} -20 600 0 0 {name=l48 lab=vbp}
C {devices/lab_pin.sym} 20 570 2 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 20 600 2 0 {name=l50 lab=vdd}
T {up base, 42 units} -60 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=M12 L=2.0 W=4.0 nf=1 mult=42 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 630 2 0 {name=l51 lab=pu}
C {devices/lab_pin.sym} 380 600 0 0 {name=l52 lab=vcp}
C {devices/lab_pin.sym} 420 570 2 0 {name=l53 lab=xu}
C {devices/lab_pin.sym} 420 600 2 0 {name=l54 lab=vdd}
T {up base cascode} 340 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=M13 L=4.0 W=4.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 630 2 0 {name=l55 lab=xu0}
C {devices/lab_pin.sym} 780 600 0 0 {name=l56 lab=vbp}
C {devices/lab_pin.sym} 820 570 2 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 820 600 2 0 {name=l58 lab=vdd}
T {trim leg 0, 1 unit} 740 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=M14 L=2.0 W=4.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 2 0 {name=l59 lab=pu}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l60 lab=gc0}
C {devices/lab_pin.sym} 1220 570 2 0 {name=l61 lab=xu0}
C {devices/lab_pin.sym} 1220 600 2 0 {name=l62 lab=vdd}
T {trim leg 0 cascode, gate switched} 1140 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 630 2 0 {name=l63 lab=gc0}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l64 lab=trim0}
C {devices/lab_pin.sym} 1620 570 2 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1620 600 2 0 {name=l66 lab=vdd}
T {turns the leg off} 1540 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 2 0 {name=l67 lab=gc0}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l68 lab=trim0}
C {devices/lab_pin.sym} 2020 630 2 0 {name=l69 lab=vcp}
C {devices/lab_pin.sym} 2020 600 2 0 {name=l70 lab=vss}
T {passes vcp} 1940 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 2 0 {name=l71 lab=gc0}
C {devices/lab_pin.sym} -20 900 0 0 {name=l72 lab=trimb0}
C {devices/lab_pin.sym} 20 870 2 0 {name=l73 lab=vcp}
C {devices/lab_pin.sym} 20 900 2 0 {name=l74 lab=vdd}
T {passes vcp} -60 950 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 400 900 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 900 0 0 {name=l75 lab=trim0}
C {devices/lab_pin.sym} 440 900 2 0 {name=l76 lab=trimb0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 900 0 0 {name=M18 L=4.0 W=4.0 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 930 2 0 {name=l77 lab=xu1}
C {devices/lab_pin.sym} 780 900 0 0 {name=l78 lab=vbp}
C {devices/lab_pin.sym} 820 870 2 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 820 900 2 0 {name=l80 lab=vdd}
T {trim leg 1, 2 units} 740 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 900 0 0 {name=M19 L=2.0 W=4.0 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 2 0 {name=l81 lab=pu}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l82 lab=gc1}
C {devices/lab_pin.sym} 1220 870 2 0 {name=l83 lab=xu1}
C {devices/lab_pin.sym} 1220 900 2 0 {name=l84 lab=vdd}
T {trim leg 1 cascode, gate switched} 1140 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 930 2 0 {name=l85 lab=gc1}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l86 lab=trim1}
C {devices/lab_pin.sym} 1620 870 2 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1620 900 2 0 {name=l88 lab=vdd}
T {turns the leg off} 1540 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 2 0 {name=l89 lab=gc1}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l90 lab=trim1}
C {devices/lab_pin.sym} 2020 930 2 0 {name=l91 lab=vcp}
C {devices/lab_pin.sym} 2020 900 2 0 {name=l92 lab=vss}
T {passes vcp} 1940 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 2 0 {name=l93 lab=gc1}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l94 lab=trimb1}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l95 lab=vcp}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l96 lab=vdd}
T {passes vcp} -60 1250 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 400 1200 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 1200 0 0 {name=l97 lab=trim1}
C {devices/lab_pin.sym} 440 1200 2 0 {name=l98 lab=trimb1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1200 0 0 {name=M23 L=4.0 W=4.0 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1230 2 0 {name=l99 lab=xu2}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l100 lab=vbp}
C {devices/lab_pin.sym} 820 1170 2 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 820 1200 2 0 {name=l102 lab=vdd}
T {trim leg 2, 4 units} 740 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1200 0 0 {name=M24 L=2.0 W=4.0 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1230 2 0 {name=l103 lab=pu}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l104 lab=gc2}
C {devices/lab_pin.sym} 1220 1170 2 0 {name=l105 lab=xu2}
C {devices/lab_pin.sym} 1220 1200 2 0 {name=l106 lab=vdd}
T {trim leg 2 cascode, gate switched} 1140 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1230 2 0 {name=l107 lab=gc2}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l108 lab=trim2}
C {devices/lab_pin.sym} 1620 1170 2 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1620 1200 2 0 {name=l110 lab=vdd}
T {turns the leg off} 1540 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 2 0 {name=l111 lab=gc2}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l112 lab=trim2}
C {devices/lab_pin.sym} 2020 1230 2 0 {name=l113 lab=vcp}
C {devices/lab_pin.sym} 2020 1200 2 0 {name=l114 lab=vss}
T {passes vcp} 1940 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 2 0 {name=l115 lab=gc2}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l116 lab=trimb2}
C {devices/lab_pin.sym} 20 1470 2 0 {name=l117 lab=vcp}
C {devices/lab_pin.sym} 20 1500 2 0 {name=l118 lab=vdd}
T {passes vcp} -60 1550 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 400 1500 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 1500 0 0 {name=l119 lab=trim2}
C {devices/lab_pin.sym} 440 1500 2 0 {name=l120 lab=trimb2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1500 0 0 {name=M28 L=4.0 W=4.0 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1530 2 0 {name=l121 lab=xu3}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l122 lab=vbp}
C {devices/lab_pin.sym} 820 1470 2 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 820 1500 2 0 {name=l124 lab=vdd}
T {trim leg 3, 8 units} 740 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1500 0 0 {name=M29 L=2.0 W=4.0 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1530 2 0 {name=l125 lab=pu}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l126 lab=gc3}
C {devices/lab_pin.sym} 1220 1470 2 0 {name=l127 lab=xu3}
C {devices/lab_pin.sym} 1220 1500 2 0 {name=l128 lab=vdd}
T {trim leg 3 cascode, gate switched} 1140 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1530 2 0 {name=l129 lab=gc3}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l130 lab=trim3}
C {devices/lab_pin.sym} 1620 1470 2 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 1620 1500 2 0 {name=l132 lab=vdd}
T {turns the leg off} 1540 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 2 0 {name=l133 lab=gc3}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l134 lab=trim3}
C {devices/lab_pin.sym} 2020 1530 2 0 {name=l135 lab=vcp}
C {devices/lab_pin.sym} 2020 1500 2 0 {name=l136 lab=vss}
T {passes vcp} 1940 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 2 0 {name=l137 lab=gc3}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l138 lab=trimb3}
C {devices/lab_pin.sym} 20 1770 2 0 {name=l139 lab=vcp}
C {devices/lab_pin.sym} 20 1800 2 0 {name=l140 lab=vdd}
T {passes vcp} -60 1850 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 400 1800 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 1800 0 0 {name=l141 lab=trim3}
C {devices/lab_pin.sym} 440 1800 2 0 {name=l142 lab=trimb3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1800 0 0 {name=M33 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1830 2 0 {name=l143 lab=vctrl}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l144 lab=upb}
C {devices/lab_pin.sym} 820 1770 2 0 {name=l145 lab=pu}
C {devices/lab_pin.sym} 820 1800 2 0 {name=l146 lab=vdd}
T {up switch, lvt so pu stays near vctrl} 740 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1800 0 0 {name=M34 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1830 2 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l148 lab=up}
C {devices/lab_pin.sym} 1220 1770 2 0 {name=l149 lab=pu}
C {devices/lab_pin.sym} 1220 1800 2 0 {name=l150 lab=vdd}
T {up steering dummy, same size as M33} 1140 1850 0 0 0.15 0.15 {}
C {devices/capa.sym} 1600 1800 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 1770 0 0 {name=l151 lab=pu}
C {devices/lab_pin.sym} 1600 1830 0 0 {name=l152 lab=vss}
T {estimate, up tail wire} 1540 1850 0 0 0.15 0.15 {}
C {devices/capa.sym} 2000 1800 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 1770 0 0 {name=l153 lab=pn}
C {devices/lab_pin.sym} 2000 1830 0 0 {name=l154 lab=vss}
T {estimate, down tail wire} 1940 1850 0 0 0.15 0.15 {}
