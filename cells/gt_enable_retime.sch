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
C {devices/opin.sym} -400 -220 0 0 {name=p8 lab=run}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
C {sky130_stdcells/dfrtn_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 -20 0 0 {name=l1 lab=ref_clk}
C {devices/lab_pin.sym} -90 0 0 0 {name=l2 lab=enable}
C {devices/lab_pin.sym} -90 20 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 90 -20 2 0 {name=l4 lab=s1}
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
T {falling edge, so en_int moves while ref_clk is low} -60 50 0 0 0.15 0.15 {}
T {second stage of the shift} 340 50 0 0 0.15 0.15 {}
T {third stage} 740 50 0 0 0.15 0.15 {}
T {fourth stage} 1140 50 0 0 0.15 0.15 {}
C {sky130_stdcells/and4_1.sym} 1600 0 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1540 -60 0 0 {name=l17 lab=s1}
C {devices/lab_pin.sym} 1540 -20 0 0 {name=l18 lab=s2}
C {devices/lab_pin.sym} 1540 20 0 0 {name=l19 lab=s3}
C {devices/lab_pin.sym} 1540 60 0 0 {name=l20 lab=s4}
C {devices/lab_pin.sym} 1660 0 2 0 {name=l21 lab=en_int}
T {four highs in a row} 1540 80 0 0 0.15 0.15 {}
C {sky130_stdcells/nand2_2.sym} 2000 0 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1940 -20 0 0 {name=l22 lab=ref_clk}
C {devices/lab_pin.sym} 1940 20 0 0 {name=l23 lab=en_int}
C {devices/lab_pin.sym} 2060 0 2 0 {name=l24 lab=gated}
T {gates ref_clk, so the line rests with ref_p low and ref_n high} 1940 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MSN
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
C {devices/lab_pin.sym} 20 270 2 0 {name=l25 lab=split_p}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=gated}
C {devices/lab_pin.sym} 20 330 2 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 300 2 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MSP
L=0.35
W=1.5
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
C {devices/lab_pin.sym} 20 370 2 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l30 lab=gated}
C {devices/lab_pin.sym} 20 430 2 0 {name=l31 lab=split_p}
C {devices/lab_pin.sym} 20 400 2 0 {name=l32 lab=vdd}
T {split, ref_p side: small inverter, so its delay stays near the pass gate's} 60 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=MTN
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
C {devices/lab_pin.sym} 20 520 2 0 {name=l33 lab=split_n}
C {devices/lab_pin.sym} -20 550 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 20 580 2 0 {name=l35 lab=gated}
C {devices/lab_pin.sym} 20 550 2 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 650 0 0 {name=MTP
L=0.35
W=1.1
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
C {devices/lab_pin.sym} 20 620 2 0 {name=l37 lab=split_n}
C {devices/lab_pin.sym} -20 650 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 20 680 2 0 {name=l39 lab=gated}
C {devices/lab_pin.sym} 20 650 2 0 {name=l40 lab=vdd}
T {split, ref_n side: always-on pass gate, about as fast as the inverter; latch 1 takes the rest} 60 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MAN1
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 270 2 0 {name=l41 lab=stage_p}
C {devices/lab_pin.sym} 580 300 0 0 {name=l42 lab=split_p}
C {devices/lab_pin.sym} 620 330 2 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 620 300 2 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 400 0 0 {name=MAP1
L=0.35
W=3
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
C {devices/lab_pin.sym} 620 370 2 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 580 400 0 0 {name=l46 lab=split_p}
C {devices/lab_pin.sym} 620 430 2 0 {name=l47 lab=stage_p}
C {devices/lab_pin.sym} 620 400 2 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 550 0 0 {name=MAN2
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 520 2 0 {name=l49 lab=stage_n}
C {devices/lab_pin.sym} 580 550 0 0 {name=l50 lab=split_n}
C {devices/lab_pin.sym} 620 580 2 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 620 550 2 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 650 0 0 {name=MAP2
L=0.35
W=3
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
C {devices/lab_pin.sym} 620 620 2 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 580 650 0 0 {name=l54 lab=split_n}
C {devices/lab_pin.sym} 620 680 2 0 {name=l55 lab=stage_n}
C {devices/lab_pin.sym} 620 650 2 0 {name=l56 lab=vdd}
T {stage 1: one inverter a side, fanout about 3 into stage 2 and latch 1} 660 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=MLAN1
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 1120 270 2 0 {name=l57 lab=stage_n}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l58 lab=stage_p}
C {devices/lab_pin.sym} 1120 330 2 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1120 300 2 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 400 0 0 {name=MLAP1
L=0.35
W=2.2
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
C {devices/lab_pin.sym} 1120 370 2 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l62 lab=stage_p}
C {devices/lab_pin.sym} 1120 430 2 0 {name=l63 lab=stage_n}
C {devices/lab_pin.sym} 1120 400 2 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 550 0 0 {name=MLAN2
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 1120 520 2 0 {name=l65 lab=stage_p}
C {devices/lab_pin.sym} 1080 550 0 0 {name=l66 lab=stage_n}
C {devices/lab_pin.sym} 1120 580 2 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1120 550 2 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 650 0 0 {name=MLAP2
L=0.35
W=2.2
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
C {devices/lab_pin.sym} 1120 620 2 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1080 650 0 0 {name=l70 lab=stage_n}
C {devices/lab_pin.sym} 1120 680 2 0 {name=l71 lab=stage_p}
C {devices/lab_pin.sym} 1120 650 2 0 {name=l72 lab=vdd}
T {latch 1 pulls the two sides together and takes out the split's delay difference} 1160 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MBN1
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
C {devices/lab_pin.sym} 1620 270 2 0 {name=l73 lab=ref_p}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l74 lab=stage_p}
C {devices/lab_pin.sym} 1620 330 2 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1620 300 2 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 400 0 0 {name=MBP1
L=0.35
W=6.3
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
C {devices/lab_pin.sym} 1620 370 2 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l78 lab=stage_p}
C {devices/lab_pin.sym} 1620 430 2 0 {name=l79 lab=ref_p}
C {devices/lab_pin.sym} 1620 400 2 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 550 0 0 {name=MBN2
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
C {devices/lab_pin.sym} 1620 520 2 0 {name=l81 lab=ref_n}
C {devices/lab_pin.sym} 1580 550 0 0 {name=l82 lab=stage_n}
C {devices/lab_pin.sym} 1620 580 2 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1620 550 2 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 650 0 0 {name=MBP2
L=0.35
W=6.3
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
C {devices/lab_pin.sym} 1620 620 2 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1580 650 0 0 {name=l86 lab=stage_n}
C {devices/lab_pin.sym} 1620 680 2 0 {name=l87 lab=ref_n}
C {devices/lab_pin.sym} 1620 650 2 0 {name=l88 lab=vdd}
T {stage 2 drives E-1 (two elements in parallel) and latch 2, fanout about 4; stage 1, latch 1, stage 2 and latch 2 doubled for that load} 1660 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MLBN1
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 2120 270 2 0 {name=l89 lab=ref_n}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l90 lab=ref_p}
C {devices/lab_pin.sym} 2120 330 2 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2120 300 2 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 400 0 0 {name=MLBP1
L=0.35
W=4.4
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
C {devices/lab_pin.sym} 2120 370 2 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l94 lab=ref_p}
C {devices/lab_pin.sym} 2120 430 2 0 {name=l95 lab=ref_n}
C {devices/lab_pin.sym} 2120 400 2 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 550 0 0 {name=MLBN2
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 2120 520 2 0 {name=l97 lab=ref_p}
C {devices/lab_pin.sym} 2080 550 0 0 {name=l98 lab=ref_n}
C {devices/lab_pin.sym} 2120 580 2 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 2120 550 2 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 650 0 0 {name=MLBP2
L=0.35
W=4.4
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
C {devices/lab_pin.sym} 2120 620 2 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 2080 650 0 0 {name=l102 lab=ref_n}
C {devices/lab_pin.sym} 2120 680 2 0 {name=l103 lab=ref_p}
C {devices/lab_pin.sym} 2120 650 2 0 {name=l104 lab=vdd}
T {latch 2 is twice latch 1, so the two latched stages skew by equal and opposite amounts} 2160 300 0 0 0.15 0.15 {}
T {lvt PMOS at its least length (0.35): with svt PMOS ref_p rose 20 ps after ref_n fell at ss, 1.62 V, -40 C} 0 720 0 0 0.15 0.15 {}
T {PMOS at about 3x NMOS (3.15x in stage 2, 2.6x in the latches): the skew then swings about equally either way between -40 and 85 C} 0 750 0 0 0.15 0.15 {}
C {devices/capa.sym} 2600 300 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2600 270 0 0 {name=l105 lab=ref_p}
C {devices/lab_pin.sym} 2600 330 0 0 {name=l106 lab=vss}
T {estimate, wire to E-1} 2540 350 0 0 0.15 0.15 {}
C {devices/capa.sym} 2800 300 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2800 270 0 0 {name=l107 lab=ref_n}
C {devices/lab_pin.sym} 2800 330 0 0 {name=l108 lab=vss}
T {estimate, wire to E-1} 2740 350 0 0 0.15 0.15 {}
C {sky130_stdcells/dfrbp_1.sym} 0 -800 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 -820 0 0 {name=l301 lab=ref_clk}
C {devices/lab_pin.sym} -90 -800 0 0 {name=l302 lab=q0b}
C {devices/lab_pin.sym} -90 -780 0 0 {name=l303 lab=count_rb}
C {devices/lab_pin.sym} 90 -820 2 0 {name=l304 lab=q0}
C {devices/lab_pin.sym} 90 -800 2 0 {name=l305 lab=q0b}
T {idle count: ripple counter of the line's first 16 periods} -60 -750 0 0 0.15 0.15 {}
C {sky130_stdcells/dfrbp_1.sym} 400 -800 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 310 -820 0 0 {name=l306 lab=q0b}
C {devices/lab_pin.sym} 310 -800 0 0 {name=l307 lab=q1b}
C {devices/lab_pin.sym} 310 -780 0 0 {name=l308 lab=count_rb}
C {devices/lab_pin.sym} 490 -820 2 0 {name=l309 lab=q1}
C {devices/lab_pin.sym} 490 -800 2 0 {name=l310 lab=q1b}
T {second bit} 340 -750 0 0 0.15 0.15 {}
C {sky130_stdcells/dfrbp_1.sym} 800 -800 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 710 -820 0 0 {name=l311 lab=q1b}
C {devices/lab_pin.sym} 710 -800 0 0 {name=l312 lab=q2b}
C {devices/lab_pin.sym} 710 -780 0 0 {name=l313 lab=count_rb}
C {devices/lab_pin.sym} 890 -820 2 0 {name=l314 lab=q2}
C {devices/lab_pin.sym} 890 -800 2 0 {name=l315 lab=q2b}
T {third bit} 740 -750 0 0 0.15 0.15 {}
C {sky130_stdcells/dfrbp_1.sym} 1200 -800 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1110 -820 0 0 {name=l316 lab=q2b}
C {devices/lab_pin.sym} 1110 -800 0 0 {name=l317 lab=q3b}
C {devices/lab_pin.sym} 1110 -780 0 0 {name=l318 lab=count_rb}
C {devices/lab_pin.sym} 1290 -820 2 0 {name=l319 lab=q3}
C {devices/lab_pin.sym} 1290 -800 2 0 {name=l320 lab=q3b}
T {fourth bit: q3b rises on the 16th edge} 1140 -750 0 0 0.15 0.15 {}
C {sky130_stdcells/dfrbp_1.sym} 1600 -800 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1510 -820 0 0 {name=l321 lab=q3b}
C {devices/lab_pin.sym} 1510 -800 0 0 {name=l322 lab=vdd}
C {devices/lab_pin.sym} 1510 -780 0 0 {name=l323 lab=en_int}
C {devices/lab_pin.sym} 1690 -820 2 0 {name=l324 lab=run}
C {devices/lab_pin.sym} 1690 -800 2 0 {name=l325 lab=run_b}
T {run: the pump may move charge} 1540 -750 0 0 0.15 0.15 {}
C {sky130_stdcells/and2_1.sym} 2000 -800 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1940 -820 0 0 {name=l326 lab=en_int}
C {devices/lab_pin.sym} 1940 -780 0 0 {name=l327 lab=run_b}
C {devices/lab_pin.sym} 2060 -800 2 0 {name=l328 lab=count_rb}
T {counter held cleared once run is set, so it stops toggling} 1940 -750 0 0 0.15 0.15 {}
