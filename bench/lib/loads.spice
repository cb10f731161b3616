* Bench loads
* The D pin of sky130_fd_sc_hd__dfxtp_1 sees exactly these two gates (X5 and X21 in the kit's netlist).
.subckt gt_d_load d vdd vss
Xp q d vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xn q d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Transmission-gate input of the flop's master latch, estimated
Cq q vss 1.5f
* The D pin's wiring and junctions in the kit's extracted layout of the flop: a rising edge at tt
* draws 3.29 fC into that layout's D pin and 1.96 fC into the two gates and Cq alone.
Cd d vss 0.74f
.ends

* One phase output as the banks load it: both D pins and the wire to them (estimated, as in gratingtap).
* The start and stop banks' D pins are the same two gates on the same node, so one load at m=2
* stands for both: each device and the latch capacitance doubled, the same waveform, half the
* devices to evaluate.
.subckt gt_phase_load d vdd vss
Xbanks d vdd vss gt_d_load m=2
Cw d vss 4f
.ends
