v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=ref_clk}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=enable}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=ref_p}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=ref_n}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=en_int}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
C {sky130_stdcells/dfrtn_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 -20 0 0 {name=l1 lab=ref_clk}
C {devices/lab_pin.sym} -90 0 0 0 {name=l2 lab=enable}
C {devices/lab_pin.sym} -90 20 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 90 -20 2 0 {name=l4 lab=s1}
T {falling edge, so en_int moves while ref_clk is low} -60 50 0 0 0.15 0.15 {}
C {sky130_stdcells/dfrtn_1.sym} 400 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 310 -20 0 0 {name=l5 lab=ref_clk}
C {devices/lab_pin.sym} 310 0 0 0 {name=l6 lab=s1}
C {devices/lab_pin.sym} 310 20 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 490 -20 2 0 {name=l8 lab=s2}
C {sky130_stdcells/dfrtn_1.sym} 800 0 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 710 -20 0 0 {name=l9 lab=ref_clk}
C {devices/lab_pin.sym} 710 0 0 0 {name=l10 lab=s2}
C {devices/lab_pin.sym} 710 20 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 890 -20 2 0 {name=l12 lab=s3}
C {sky130_stdcells/dfrtn_1.sym} 1200 0 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1110 -20 0 0 {name=l13 lab=ref_clk}
C {devices/lab_pin.sym} 1110 0 0 0 {name=l14 lab=s3}
C {devices/lab_pin.sym} 1110 20 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1290 -20 2 0 {name=l16 lab=s4}
C {sky130_stdcells/and4_1.sym} 1600 0 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1540 -60 0 0 {name=l17 lab=s1}
C {devices/lab_pin.sym} 1540 -20 0 0 {name=l18 lab=s2}
C {devices/lab_pin.sym} 1540 20 0 0 {name=l19 lab=s3}
C {devices/lab_pin.sym} 1540 60 0 0 {name=l20 lab=s4}
C {devices/lab_pin.sym} 1660 0 2 0 {name=l21 lab=en_int}
T {four highs in a row} 1540 50 0 0 0.15 0.15 {}
C {sky130_stdcells/nand2_2.sym} 2000 0 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1940 -20 0 0 {name=l22 lab=ref_clk}
C {devices/lab_pin.sym} 1940 20 0 0 {name=l23 lab=en_int}
C {devices/lab_pin.sym} 2060 0 2 0 {name=l24 lab=gated}
C {sky130_stdcells/inv_2.sym} 0 300 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 300 0 0 {name=l25 lab=gated}
C {devices/lab_pin.sym} 40 300 2 0 {name=l26 lab=ref_p}
T {ref_p} -60 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M1 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 2 0 {name=l27 lab=ref_n}
C {devices/lab_pin.sym} 380 300 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 420 330 2 0 {name=l29 lab=gated}
C {devices/lab_pin.sym} 420 300 2 0 {name=l30 lab=vss}
T {pass gate matches the ref_p inverter delay} 340 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M2 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 330 2 0 {name=l31 lab=ref_n}
C {devices/lab_pin.sym} 780 300 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 820 270 2 0 {name=l33 lab=gated}
C {devices/lab_pin.sym} 820 300 2 0 {name=l34 lab=vdd}
C {devices/capa.sym} 1200 300 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l35 lab=ref_p}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l36 lab=vss}
T {estimate, wire to E0} 1140 350 0 0 0.15 0.15 {}
C {devices/capa.sym} 1600 300 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l37 lab=ref_n}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l38 lab=vss}
T {estimate, wire to E0} 1540 350 0 0 0.15 0.15 {}
T {second stage of the shift} 340 50 0 0 0.15 0.15 {}
T {third stage} 740 50 0 0 0.15 0.15 {}
T {fourth stage} 1140 50 0 0 0.15 0.15 {}
T {nand2_2: drives both E0 paths} 1940 50 0 0 0.15 0.15 {}
T {W 2: pfet of the always-on pass gate, twice the nfet} 740 350 0 0 0.15 0.15 {}
