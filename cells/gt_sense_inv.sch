v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -360 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -600 -320 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -600 -280 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -600 -240 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MP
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
C {devices/lab_pin.sym} 180 -100 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l2 lab=out}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l4 lab=vdd}
T {minimum: the nfet sets the threshold's spread} 240 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MN
L=0.25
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
C {devices/lab_pin.sym} 180 60 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 220 30 0 0 {name=l6 lab=out}
C {devices/lab_pin.sym} 220 90 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 60 0 0 {name=l8 lab=vss}
T {0.84/0.25: threshold sigma about 15 mV, a quarter of the minimum device's} 240 10 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 -100 0 0 {name=Cwi
m=1
value=1f}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l9 lab=in}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l10 lab=vss}
T {Cw estimate: string node to sense input} 530 -150 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 60 0 0 {name=Cwo
m=1
value=4f}
C {devices/lab_pin.sym} 500 30 0 0 {name=l11 lab=out}
C {devices/lab_pin.sym} 500 90 0 0 {name=l12 lab=vss}
T {Cw estimate: route to both bank inputs} 530 10 0 0 0.2 0.2 {}
