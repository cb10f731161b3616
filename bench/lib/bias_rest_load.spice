* What vbp and vbn drive while the line is at rest
* With enable low every string joins nodes at one level, so no element carries current and
* each starving device sits at vds = 0. Its drain is tied to its source, and m=21 stands for
* the 19 elements E-1 to E17, with E-1 and E0 doubled. Sizes follow cells/gt_delay_cell.sch and must track it.
.subckt gt_bias_rest_load vbp vbn vdd vss

* pull-up starving devices: MSPp, MSPn, MSLP
XMSPp vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=108 nf=12 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=21
XMSPn vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=108 nf=12 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=21
XMSLP vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=13.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=21

* pull-down starving devices: MSNp, MSNn, MSLN
XMSNp vss vbn vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=36 nf=12 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=21
XMSNn vss vbn vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=36 nf=12 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=21
XMSLN vss vbn vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=4.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=21
.ends
