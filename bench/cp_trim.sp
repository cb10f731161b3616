* Charge pump up/down ratio over the 16 trim codes, reset overlap, small-lead charge and lock-point step

.param b0=0 b1=0 b2=0 b3=1 early=1 events=0 late=0 vc=0.9 top=0 edge=0 train=0 lag=0
Vdd vdd 0 {vdd}
Vss vss 0 0

* Three stimulus patterns in series, one or two enabled per run
Vref_w ref_w 0 PWL(0n 0 2n 0 2.05n {vdd*early} 2.55n {vdd*early} 2.6n 0 5.6n 0 5.65n {vdd*early} 6.15n {vdd*early} 6.2n 0 7n 0 7.05n {vdd*early} 7.55n {vdd*early} 7.6n 0)
Vref_e ref_e ref_w PWL(0n 0 2n 0 2.05n {vdd*events} 2.55n {vdd*events} 2.6n 0 4.5n 0 4.55n {vdd*events} 5.05n {vdd*events} 5.1n 0 7n 0 7.05n {vdd*events} 7.55n {vdd*events} 7.6n 0 9.5n 0 9.55n {vdd*events} 10.05n {vdd*events} 10.1n 0 12n 0 12.05n {vdd*events} 12.55n {vdd*events} 12.6n 0 14.5n 0 14.55n {vdd*events} 15.05n {vdd*events} 15.1n 0 17n 0 17.05n {vdd*events} 17.55n {vdd*events} 17.6n 0 19.5n 0 19.55n {vdd*events} 20.05n {vdd*events} 20.1n 0 22n 0 22.05n {vdd*events} 22.55n {vdd*events} 22.6n 0 24.5n 0 24.55n {vdd*events} 25.05n {vdd*events} 25.1n 0 27n 0 27.05n {vdd*events} 27.55n {vdd*events} 27.6n 0)
Vref_l ref_l ref_e PWL(0n 0 32.6n 0 32.65n {vdd*late} 33.15n {vdd*late} 33.2n 0 34n 0 34.05n {vdd*late} 34.55n {vdd*late} 34.6n 0)
Vfb_w fb_w 0 PWL(0n 0 3n 0 3.05n {vdd*early} 3.55n {vdd*early} 3.6n 0 10n 0 10.05n {vdd*early} 10.55n {vdd*early} 10.6n 0)
Vfb_e fb_e fb_w PWL(0n 0 4.5n 0 4.55n {vdd*events} 5.05n {vdd*events} 5.1n 0 7n 0 7.05n {vdd*events} 7.55n {vdd*events} 7.6n 0 9.495n 0 9.545n {vdd*events} 10.045n {vdd*events} 10.095n 0 12.005n 0 12.055n {vdd*events} 12.555n {vdd*events} 12.605n 0 14.499n 0 14.549n {vdd*events} 15.049n {vdd*events} 15.099n 0 17.001n 0 17.051n {vdd*events} 17.551n {vdd*events} 17.601n 0 19.4975n 0 19.5475n {vdd*events} 20.0475n {vdd*events} 20.0975n 0 22.0025n 0 22.0525n {vdd*events} 22.5525n {vdd*events} 22.6025n 0 24.49n 0 24.54n {vdd*events} 25.04n {vdd*events} 25.09n 0 27.01n 0 27.06n {vdd*events} 27.56n {vdd*events} 27.61n 0)
Vfb_l fb_l fb_e PWL(0n 0 30n 0 30.05n {vdd*late} 30.55n {vdd*late} 30.6n 0 37n 0 37.05n {vdd*late} 37.55n {vdd*late} 37.6n 0)
* A steady 400 MHz train, as in the locked DLL, with fb late by lag
Vref_t ref_src ref_l PULSE(0 {vdd*train} 2n 50p 50p 1.2n 2.5n)
Vfb_t fb_src fb_l PULSE(0 {vdd*train} {2n + lag} 50p 50p 1.2n 2.5n)
Ven en_src 0 PWL(0 0 1n 0 1.05n {vdd})
Vtrim0 trim0_src 0 {vdd*b0}
Vtrim1 trim1_src 0 {vdd*b1}
Vtrim2 trim2_src 0 {vdd*b2}
Vtrim3 trim3_src 0 {vdd*b3}

* ref and fb through tap buffers as in the DLL, enable and trim through kit buffers
Rref ref_src ref_drv 100
Xbuf_ref ref_drv vss vss vdd vdd ref sky130_fd_sc_hd__buf_2
Rfb fb_src fb_drv 100
Xbuf_fb fb_drv vss vss vdd vdd fb sky130_fd_sc_hd__buf_2
Ren en_src en_drv 100
Xbuf_en en_drv vss vss vdd vdd en sky130_fd_sc_hd__buf_2
Rtrim0 trim0_src trim0_drv 100
Xbuf_trim0 trim0_drv vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
Rtrim1 trim1_src trim1_drv 100
Xbuf_trim1 trim1_drv vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
Rtrim2 trim2_src trim2_drv 100
Xbuf_trim2 trim2_drv vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
Rtrim3 trim3_src trim3_drv 100
Xbuf_trim3 trim3_drv vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
Cw_ref ref vss 3f
Cw_fb fb vss 3f

* Pump bias from the bias mirror, its own vctrl at mid-range
Vctrl_bias vctrl_bias 0 {vdd/2}
* Only ibias is used here, and it comes from the bias cell's own reference, so the clamp input is left unfed.
Xbias vctrl_bias iclamp_unfed vbp_line vbn_line ibias vdd vss gt_bias

* The pump runs whenever the detector is enabled here; the idle count is the retiming cell's.
Xpfd ref fb en en upb dnb vdd vss gt_pfd
Xpump upb dnb trim0 trim1 trim2 trim3 ibias vctrl vrep vbp vcp vcn vdd vss gt_charge_pump
Xbuffer vctrl vrep vrep ibias vbp vcp vcn vdd vss gt_pump_buffer
Xfilter vctrl vss gt_loop_filter

* vctrl held, its current is the measurement
Vctrl vctrl 0 {vc + top*(vdd - vc) + edge*(vdd - 0.45 - vc)}

.save v(upb) v(dnb) v(xpump.upn) v(xpump.dnn) v(vdd) v(vrep) v(vctrl) i(vctrl)

.control
set num_threads=1

* Codes without small-lead events: ratio windows only, 5 ps steps
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam early=1
alterparam events=0
alterparam late=0
reset
tran 5p 10.6n 0 5p
meas tran iup0 avg i(vctrl) from=4.5n to=5.5n
meas tran idn0 avg i(vctrl) from=8.5n to=9.9n
let ratio0 = 100 * (iup0 / (-idn0) - 1)
set ratio0 = "$&ratio0"
echo "code 0 up_a = $&iup0 down_a = $&idn0 ratio_pct = $&ratio0"

alterparam b0=1
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam early=1
alterparam events=0
alterparam late=0
reset
tran 5p 10.6n 0 5p
meas tran iup1 avg i(vctrl) from=4.5n to=5.5n
meas tran idn1 avg i(vctrl) from=8.5n to=9.9n
let ratio1 = 100 * (iup1 / (-idn1) - 1)
set ratio1 = "$&ratio1"
echo "code 1 up_a = $&iup1 down_a = $&idn1 ratio_pct = $&ratio1"

alterparam b0=0
alterparam b1=1
alterparam b2=0
alterparam b3=0
alterparam early=1
alterparam events=0
alterparam late=0
reset
tran 5p 10.6n 0 5p
meas tran iup2 avg i(vctrl) from=4.5n to=5.5n
meas tran idn2 avg i(vctrl) from=8.5n to=9.9n
let ratio2 = 100 * (iup2 / (-idn2) - 1)
set ratio2 = "$&ratio2"
echo "code 2 up_a = $&iup2 down_a = $&idn2 ratio_pct = $&ratio2"

alterparam b0=1
alterparam b1=1
alterparam b2=0
alterparam b3=0
alterparam early=1
alterparam events=0
alterparam late=0
reset
tran 5p 10.6n 0 5p
meas tran iup3 avg i(vctrl) from=4.5n to=5.5n
meas tran idn3 avg i(vctrl) from=8.5n to=9.9n
let ratio3 = 100 * (iup3 / (-idn3) - 1)
set ratio3 = "$&ratio3"
echo "code 3 up_a = $&iup3 down_a = $&idn3 ratio_pct = $&ratio3"

alterparam b0=0
alterparam b1=0
alterparam b2=1
alterparam b3=0
alterparam early=1
alterparam events=0
alterparam late=0
reset
tran 5p 10.6n 0 5p
meas tran iup4 avg i(vctrl) from=4.5n to=5.5n
meas tran idn4 avg i(vctrl) from=8.5n to=9.9n
let ratio4 = 100 * (iup4 / (-idn4) - 1)
set ratio4 = "$&ratio4"
echo "code 4 up_a = $&iup4 down_a = $&idn4 ratio_pct = $&ratio4"

alterparam b0=1
alterparam b1=0
alterparam b2=1
alterparam b3=0
alterparam early=1
alterparam events=0
alterparam late=0
reset
tran 5p 10.6n 0 5p
meas tran iup5 avg i(vctrl) from=4.5n to=5.5n
meas tran idn5 avg i(vctrl) from=8.5n to=9.9n
let ratio5 = 100 * (iup5 / (-idn5) - 1)
set ratio5 = "$&ratio5"
echo "code 5 up_a = $&iup5 down_a = $&idn5 ratio_pct = $&ratio5"

alterparam b0=0
alterparam b1=1
alterparam b2=1
alterparam b3=0
alterparam early=1
alterparam events=0
alterparam late=0
reset
tran 5p 10.6n 0 5p
meas tran iup6 avg i(vctrl) from=4.5n to=5.5n
meas tran idn6 avg i(vctrl) from=8.5n to=9.9n
let ratio6 = 100 * (iup6 / (-idn6) - 1)
set ratio6 = "$&ratio6"
echo "code 6 up_a = $&iup6 down_a = $&idn6 ratio_pct = $&ratio6"

alterparam b0=0
alterparam b1=1
alterparam b2=0
alterparam b3=1
alterparam early=1
alterparam events=0
alterparam late=0
reset
tran 5p 10.6n 0 5p
meas tran iup10 avg i(vctrl) from=4.5n to=5.5n
meas tran idn10 avg i(vctrl) from=8.5n to=9.9n
let ratio10 = 100 * (iup10 / (-idn10) - 1)
set ratio10 = "$&ratio10"
echo "code 10 up_a = $&iup10 down_a = $&idn10 ratio_pct = $&ratio10"

alterparam b0=1
alterparam b1=1
alterparam b2=0
alterparam b3=1
alterparam early=1
alterparam events=0
alterparam late=0
reset
tran 5p 10.6n 0 5p
meas tran iup11 avg i(vctrl) from=4.5n to=5.5n
meas tran idn11 avg i(vctrl) from=8.5n to=9.9n
let ratio11 = 100 * (iup11 / (-idn11) - 1)
set ratio11 = "$&ratio11"
echo "code 11 up_a = $&iup11 down_a = $&idn11 ratio_pct = $&ratio11"

alterparam b0=0
alterparam b1=0
alterparam b2=1
alterparam b3=1
alterparam early=1
alterparam events=0
alterparam late=0
reset
tran 5p 10.6n 0 5p
meas tran iup12 avg i(vctrl) from=4.5n to=5.5n
meas tran idn12 avg i(vctrl) from=8.5n to=9.9n
let ratio12 = 100 * (iup12 / (-idn12) - 1)
set ratio12 = "$&ratio12"
echo "code 12 up_a = $&iup12 down_a = $&idn12 ratio_pct = $&ratio12"

alterparam b0=1
alterparam b1=0
alterparam b2=1
alterparam b3=1
alterparam early=1
alterparam events=0
alterparam late=0
reset
tran 5p 10.6n 0 5p
meas tran iup13 avg i(vctrl) from=4.5n to=5.5n
meas tran idn13 avg i(vctrl) from=8.5n to=9.9n
let ratio13 = 100 * (iup13 / (-idn13) - 1)
set ratio13 = "$&ratio13"
echo "code 13 up_a = $&iup13 down_a = $&idn13 ratio_pct = $&ratio13"

alterparam b0=0
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam early=1
alterparam events=0
alterparam late=0
reset
tran 5p 10.6n 0 5p
meas tran iup14 avg i(vctrl) from=4.5n to=5.5n
meas tran idn14 avg i(vctrl) from=8.5n to=9.9n
let ratio14 = 100 * (iup14 / (-idn14) - 1)
set ratio14 = "$&ratio14"
echo "code 14 up_a = $&iup14 down_a = $&idn14 ratio_pct = $&ratio14"

alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam early=1
alterparam events=0
alterparam late=0
reset
tran 5p 10.6n 0 5p
meas tran iup15 avg i(vctrl) from=4.5n to=5.5n
meas tran idn15 avg i(vctrl) from=8.5n to=9.9n
let ratio15 = 100 * (iup15 / (-idn15) - 1)
set ratio15 = "$&ratio15"
echo "code 15 up_a = $&iup15 down_a = $&idn15 ratio_pct = $&ratio15"

* Codes 7 and 9: events first, while vrep is settled, then the ratio windows of a second run
* The small-lead charge needs a fine step; 1.7 ps also keeps clear of the 5 ps breakpoint pairs.
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=0
alterparam early=0
alterparam events=1
alterparam late=0
reset
tran 1p 14.2n 0 1.7p
meas tran q7_0 integ i(vctrl) from=4.2n to=6.7n
meas tran q7_1 integ i(vctrl) from=6.7n to=9.2n
meas tran q7_2 integ i(vctrl) from=9.2n to=11.7n
meas tran q7_3 integ i(vctrl) from=11.7n to=14.2n
let slope7 = (q7_2 - q7_3) / 10
let null7 = -q7_1 / slope7
set null7 = "$&null7"
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=0
alterparam early=1
alterparam events=0
alterparam late=0
reset
tran 5p 10.6n 0 5p
meas tran iup7 avg i(vctrl) from=4.5n to=5.5n
meas tran idn7 avg i(vctrl) from=8.5n to=9.9n
let ratio7 = 100 * (iup7 / (-idn7) - 1)
set ratio7 = "$&ratio7"
echo "code 7 up_a = $&iup7 down_a = $&idn7 ratio_pct = $&ratio7"

alterparam b0=1
alterparam b1=0
alterparam b2=0
alterparam b3=1
alterparam early=0
alterparam events=1
alterparam late=0
reset
tran 1p 14.2n 0 1.7p
meas tran q9_0 integ i(vctrl) from=4.2n to=6.7n
meas tran q9_1 integ i(vctrl) from=6.7n to=9.2n
meas tran q9_2 integ i(vctrl) from=9.2n to=11.7n
meas tran q9_3 integ i(vctrl) from=11.7n to=14.2n
let slope9 = (q9_2 - q9_3) / 10
let null9 = -q9_1 / slope9
set null9 = "$&null9"
alterparam b0=1
alterparam b1=0
alterparam b2=0
alterparam b3=1
alterparam early=1
alterparam events=0
alterparam late=0
reset
tran 5p 10.6n 0 5p
meas tran iup9 avg i(vctrl) from=4.5n to=5.5n
meas tran idn9 avg i(vctrl) from=8.5n to=9.9n
let ratio9 = 100 * (iup9 / (-idn9) - 1)
set ratio9 = "$&ratio9"
echo "code 9 up_a = $&iup9 down_a = $&idn9 ratio_pct = $&ratio9"

* The pump must still pull the right way from either end of the control range
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=1
alterparam early=1
alterparam events=0
alterparam late=0
alterparam vc=0
alterparam top=0
reset
tran 5p 10.6n 0 5p
meas tran iup_low avg i(vctrl) from=4.5n to=5.5n
let up_at_0v = 1e6 * iup_low
set up_at_0v = "$&up_at_0v"
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=1
alterparam early=1
alterparam events=0
alterparam late=0
alterparam vc=0
alterparam top=1
reset
tran 5p 10.6n 0 5p
meas tran idn_high avg i(vctrl) from=8.5n to=9.9n
let down_at_vdd = -1e6 * idn_high
set down_at_vdd = "$&down_at_vdd"

* Code 8 under a steady train across the loop window, up to vdd - 0.45 V.
* The buffer settles to a few millivolts of dynamic error only after several cycles, and the
* switch charge depends on vctrl, so the single events at 0.9 V alone miss part of the lock offset.
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=1
alterparam early=0
alterparam events=0
alterparam late=0
alterparam vc=0.5
alterparam top=0
alterparam edge=0
alterparam train=1
alterparam lag=0
reset
tran 1p 21.5n 0 1.7p
meas tran qz_0v5 integ i(vctrl) from=19n to=21.5n
let train_error = v(vrep) - v(vctrl)
meas tran verr_0v5 avg train_error from=19n to=21.5n
let verr_mv_0v5 = 1e3 * verr_0v5
set verr_0v5 = "$&verr_mv_0v5"
set qz_0v5 = "$&qz_0v5"
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=1
alterparam early=0
alterparam events=0
alterparam late=0
alterparam vc=0.5
alterparam top=0
alterparam edge=0
alterparam train=1
alterparam lag=30p
reset
tran 1p 21.5n 0 1.7p
meas tran ql_0v5 integ i(vctrl) from=19n to=21.5n
let train_gain_0v5 = 1e6 * ($qz_0v5 - ql_0v5) / 30e-12
set train_gain_0v5 = "$&train_gain_0v5"
let train_null_0v5 = -30 * $qz_0v5 / ($qz_0v5 - ql_0v5)
set train_null_0v5 = "$&train_null_0v5"

alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=1
alterparam early=0
alterparam events=0
alterparam late=0
alterparam vc=0.9
alterparam top=0
alterparam edge=0
alterparam train=1
alterparam lag=0
reset
tran 1p 21.5n 0 1.7p
meas tran qz_0v9 integ i(vctrl) from=19n to=21.5n
let train_error = v(vrep) - v(vctrl)
meas tran verr_0v9 avg train_error from=19n to=21.5n
let verr_mv_0v9 = 1e3 * verr_0v9
set verr_0v9 = "$&verr_mv_0v9"
set qz_0v9 = "$&qz_0v9"
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=1
alterparam early=0
alterparam events=0
alterparam late=0
alterparam vc=0.9
alterparam top=0
alterparam edge=0
alterparam train=1
alterparam lag=30p
reset
tran 1p 21.5n 0 1.7p
meas tran ql_0v9 integ i(vctrl) from=19n to=21.5n
let train_gain_0v9 = 1e6 * ($qz_0v9 - ql_0v9) / 30e-12
set train_gain_0v9 = "$&train_gain_0v9"
let train_null_0v9 = -30 * $qz_0v9 / ($qz_0v9 - ql_0v9)
set train_null_0v9 = "$&train_null_0v9"

alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=1
alterparam early=0
alterparam events=0
alterparam late=0
alterparam vc=1.3
alterparam top=0
alterparam edge=0
alterparam train=1
alterparam lag=0
reset
tran 1p 21.5n 0 1.7p
meas tran qz_1v3 integ i(vctrl) from=19n to=21.5n
let train_error = v(vrep) - v(vctrl)
meas tran verr_1v3 avg train_error from=19n to=21.5n
let verr_mv_1v3 = 1e3 * verr_1v3
set verr_1v3 = "$&verr_mv_1v3"
set qz_1v3 = "$&qz_1v3"
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=1
alterparam early=0
alterparam events=0
alterparam late=0
alterparam vc=1.3
alterparam top=0
alterparam edge=0
alterparam train=1
alterparam lag=30p
reset
tran 1p 21.5n 0 1.7p
meas tran ql_1v3 integ i(vctrl) from=19n to=21.5n
let train_gain_1v3 = 1e6 * ($qz_1v3 - ql_1v3) / 30e-12
set train_gain_1v3 = "$&train_gain_1v3"
let train_null_1v3 = -30 * $qz_1v3 / ($qz_1v3 - ql_1v3)
set train_null_1v3 = "$&train_null_1v3"

alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=1
alterparam early=0
alterparam events=0
alterparam late=0
alterparam vc=0
alterparam top=0
alterparam edge=1
alterparam train=1
alterparam lag=0
reset
tran 1p 21.5n 0 1.7p
meas tran qz_top integ i(vctrl) from=19n to=21.5n
let train_error = v(vrep) - v(vctrl)
meas tran verr_top avg train_error from=19n to=21.5n
let verr_mv_top = 1e3 * verr_top
set verr_top = "$&verr_mv_top"
set qz_top = "$&qz_top"
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=1
alterparam early=0
alterparam events=0
alterparam late=0
alterparam vc=0
alterparam top=0
alterparam edge=1
alterparam train=1
alterparam lag=30p
reset
tran 1p 21.5n 0 1.7p
meas tran ql_top integ i(vctrl) from=19n to=21.5n
let train_gain_top = 1e6 * ($qz_top - ql_top) / 30e-12
set train_gain_top = "$&train_gain_top"
let train_null_top = -30 * $qz_top / ($qz_top - ql_top)
set train_null_top = "$&train_null_top"

alterparam edge=0
alterparam train=0
alterparam lag=0

* Code 8: every event, then the late windows in the same run
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=1
alterparam early=0
alterparam events=1
alterparam late=1
alterparam vc=0.9
alterparam top=0
reset
tran 1p 37.6n 0 1.7p
meas tran q8_0 integ i(vctrl) from=4.2n to=6.7n
meas tran q8_1 integ i(vctrl) from=6.7n to=9.2n
meas tran q8_2 integ i(vctrl) from=9.2n to=11.7n
meas tran q8_3 integ i(vctrl) from=11.7n to=14.2n
meas tran q8_4 integ i(vctrl) from=14.2n to=16.7n
meas tran q8_5 integ i(vctrl) from=16.7n to=19.2n
meas tran q8_6 integ i(vctrl) from=19.2n to=21.7n
meas tran q8_7 integ i(vctrl) from=21.7n to=24.2n
meas tran q8_8 integ i(vctrl) from=24.2n to=26.7n
meas tran q8_9 integ i(vctrl) from=26.7n to=29.2n
meas tran iup8 avg i(vctrl) from=31.5n to=32.5n
meas tran idn8 avg i(vctrl) from=35.5n to=36.9n
let ratio8 = 100 * (iup8 / (-idn8) - 1)
set ratio8 = "$&ratio8"
echo "code 8 up_a = $&iup8 down_a = $&idn8 ratio_pct = $&ratio8"
meas tran iup8_early avg i(vctrl) from=31.5n to=32n
meas tran iup8_late avg i(vctrl) from=32n to=32.5n
meas tran idn8_early avg i(vctrl) from=35.5n to=36.2n
meas tran idn8_late avg i(vctrl) from=36.2n to=36.9n
let up_drift = 100 * (iup8_late / iup8_early - 1)
let down_drift = 100 * (idn8_late / idn8_early - 1)

* vrep while the pump runs a whole window on one side
let vrep_error = abs(v(vrep) - v(vctrl))
meas tran vrep_peak max vrep_error from=30n to=37.6n

* reset overlap and gate edges at the second zero-lead event
let half = v(vdd)[0] / 2
let lo = v(vdd)[0] / 10
let hi = 9 * v(vdd)[0] / 10
meas tran wup trig v(upb) val=$&half fall=1 from=6.7n targ v(upb) val=$&half rise=1 from=6.7n
meas tran wdn trig v(dnb) val=$&half fall=1 from=6.7n targ v(dnb) val=$&half rise=1 from=6.7n
let t_rst = 1e12 * max(wup, wdn)
meas tran e_upb_0 trig v(upb) val=$&hi fall=1 from=6.7n targ v(upb) val=$&lo fall=1 from=6.7n
meas tran e_upb_1 trig v(upb) val=$&lo rise=1 from=6.7n targ v(upb) val=$&hi rise=1 from=6.7n
meas tran e_dnb_0 trig v(dnb) val=$&hi fall=1 from=6.7n targ v(dnb) val=$&lo fall=1 from=6.7n
meas tran e_dnb_1 trig v(dnb) val=$&lo rise=1 from=6.7n targ v(dnb) val=$&hi rise=1 from=6.7n
let gate_edge = 1e12 * max(max(e_upb_0, e_upb_1), max(e_dnb_0, e_dnb_1))
* the local complements in the pump, as a share of the supply reached during the same event
meas tran upn_peak max v(xpump.upn) from=6.7n to=7.7n
meas tran dnn_peak max v(xpump.dnn) from=6.7n to=7.7n
let complement_peak = 100 * min(upn_peak, dnn_peak) / v(vdd)[0]

* charge per event against the zero-lead event; fb leads move up charge, ref leads down charge
let iup = iup8
let idn = -idn8
let share_fb_5 = (q8_2 - q8_1) / (iup * 5e-12)
let share_ref_5 = (q8_1 - q8_3) / (idn * 5e-12)
let share_fb_1 = (q8_4 - q8_1) / (iup * 1e-12)
let share_ref_1 = (q8_1 - q8_5) / (idn * 1e-12)
let share_fb_2p5 = (q8_6 - q8_1) / (iup * 2.5e-12)
let share_ref_2p5 = (q8_1 - q8_7) / (idn * 2.5e-12)
let share_fb_10 = (q8_8 - q8_1) / (iup * 10e-12)
let share_ref_10 = (q8_1 - q8_9) / (idn * 10e-12)

* zero-lead charge and the fb lead that nulls it, from the events at 0 and +-5 ps
let slope8 = (q8_2 - q8_3) / 10
let null8 = -q8_1 / slope8
let zero_q = 1e15 * q8_1
let lock_step = ($null7 - $null9) / 2

* steps between adjacent codes
let step0 = $ratio1 - $ratio0
let step1 = $ratio2 - $ratio1
let step2 = $ratio3 - $ratio2
let step3 = $ratio4 - $ratio3
let step4 = $ratio5 - $ratio4
let step5 = $ratio6 - $ratio5
let step6 = $ratio7 - $ratio6
let step7 = $ratio8 - $ratio7
let step8 = $ratio9 - $ratio8
let step9 = $ratio10 - $ratio9
let step10 = $ratio11 - $ratio10
let step11 = $ratio12 - $ratio11
let step12 = $ratio13 - $ratio12
let step13 = $ratio14 - $ratio13
let step14 = $ratio15 - $ratio14
compose steps values $&step0 $&step1 $&step2 $&step3 $&step4 $&step5 $&step6 $&step7 $&step8 $&step9 $&step10 $&step11 $&step12 $&step13 $&step14
let least = vecmin(steps)
let greatest = vecmax(steps)

* Smallest lead from which this and every longer lead, fb and ref, move at least half their charge.
* Nothing is printed where no lead qualifies, so that the row fails as missing.
let ok10 = (share_fb_10 >= 0.5) & (share_ref_10 >= 0.5)
let ok5 = ok10 & (share_fb_5 >= 0.5) & (share_ref_5 >= 0.5)
let ok2p5 = ok5 & (share_fb_2p5 >= 0.5) & (share_ref_2p5 >= 0.5)
let ok1 = ok2p5 & (share_fb_1 >= 0.5) & (share_ref_1 >= 0.5)
if ok1
  echo "min_pulse_ps = 1"
else
  if ok2p5
    echo "min_pulse_ps = 2.5"
  else
    if ok5
      echo "min_pulse_ps = 5"
    else
      if ok10
        echo "min_pulse_ps = 10"
      end
    end
  end
end

echo "lowest_pct = $ratio0"
echo "highest_pct = $ratio15"
echo "least_step_pct = $&least"
echo "greatest_step_pct = $&greatest"
echo "t_rst_ps = $&t_rst"
echo "gate_edge_ps = $&gate_edge"
echo "complement_peak_pct = $&complement_peak"
echo "charge_share_1 = $&share_fb_1"
echo "charge_share_2p5 = $&share_fb_2p5"
echo "charge_share_5 = $&share_fb_5"
echo "charge_share_10 = $&share_fb_10"
echo "charge_share_ref_1 = $&share_ref_1"
echo "charge_share_ref_2p5 = $&share_ref_2p5"
echo "charge_share_ref_5 = $&share_ref_5"
echo "charge_share_ref_10 = $&share_ref_10"
echo "zero_lead_charge_fc = $&zero_q"
echo "null_lead_ps = $&null8"
echo "lock_step_ps_per_code = $&lock_step"
let icp = 1e6 * idn
echo "icp_ua = $&icp"
let vrep_mv = 1e3 * vrep_peak
echo "vrep_window_error_mv = $&vrep_mv"
echo "up_drift_pct = $&up_drift"
echo "down_drift_pct = $&down_drift"
echo "up_at_0v_ua = $up_at_0v"
echo "down_at_vdd_ua = $down_at_vdd"
* A null lead is printed only where 30 ps of lag moves at least 25 uA x 30 ps, since a flat slope gives no null.
echo "train_gain_0v5_ua = $train_gain_0v5"
echo "train_gain_0v9_ua = $train_gain_0v9"
echo "train_gain_1v3_ua = $train_gain_1v3"
echo "train_gain_top_ua = $train_gain_top"
if $train_gain_0v5 >= 25
  echo "null_lead_train_0v5_ps = $train_null_0v5"
end
if $train_gain_0v9 >= 25
  echo "null_lead_train_0v9_ps = $train_null_0v9"
end
if $train_gain_1v3 >= 25
  echo "null_lead_train_1v3_ps = $train_null_1v3"
end
if $train_gain_top >= 25
  echo "null_lead_train_top_ps = $train_null_top"
end
echo "vrep_train_error_0v5_mv = $verr_0v5"
echo "vrep_train_error_0v9_mv = $verr_0v9"
echo "vrep_train_error_1v3_mv = $verr_1v3"
echo "vrep_train_error_top_mv = $verr_top"

* Worst over the loop window, 0.5 V to vdd - 0.45 V; the 1.3 V point counts only where it lies inside.
let gain_worst = min(min($train_gain_0v5, $train_gain_0v9), $train_gain_top)
if 1.3 <= v(vdd)[0] - 0.45
  let gain_worst = min(gain_worst, $train_gain_1v3)
end
echo "train_gain_worst_ua = $&gain_worst"
* The spread against the single-event null needs a null at every point, so it is left out where any gain is under 25 uA.
if gain_worst >= 25
  let offset_worst = max(abs($train_null_0v5 - null8), abs($train_null_0v9 - null8))
  let offset_worst = max(offset_worst, abs($train_null_top - null8))
  if 1.3 <= v(vdd)[0] - 0.45
    let offset_worst = max(offset_worst, abs($train_null_1v3 - null8))
  end
  echo "train_null_offset_ps = $&offset_worst"
end
quit
.endc

.end
