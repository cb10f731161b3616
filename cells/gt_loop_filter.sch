v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} -200 -60 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {30 x 30 um, about 1.8 pF: sized from the measured loop gain at tt, 0.048 a cycle with 35 x 35 um against the 0.05 floor (doc/notes/loop-ringing.md)} 40 -20 0 0 0.2 0.2 {}
