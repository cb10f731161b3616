* Replica buffer of the charge pump: loop gain with its load, output resistance and DC tracking

.param b0=0 b1=0 b2=0 b3=0 vc=0.9
Vdd vdd 0 {vdd}
Vss vss 0 0

* Phase detector held in its start state, so both switch pairs steer into vrep
Vref ref_src 0 0
Vfb fb_src 0 0
Ven en_src 0 0
Vtrim0 trim0_src 0 {vdd*b0}
Vtrim1 trim1_src 0 {vdd*b1}
Vtrim2 trim2_src 0 {vdd*b2}
Vtrim3 trim3_src 0 {vdd*b3}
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

Vctrl_bias vctrl_bias 0 {vdd/2}
* Only ibias is used here, and it comes from the bias cell's own reference, so the clamp input is left unfed.
Xbias vctrl_bias iclamp_unfed vbp_line vbn_line ibias vdd vss gt_bias
* The pump runs whenever the detector is enabled here; the idle count is the retiming cell's.
Xpfd ref fb en en upb dnb vdd vss gt_pfd
Xpump upb dnb trim0 trim1 trim2 trim3 ibias vctrl vrep vbp vcp vcn vdd vss gt_charge_pump
Xbuffer vctrl vsense vrep ibias vbp vcp vcn vdd vss gt_pump_buffer

* vctrl from a source; the loop is opened at the sense input for ac only.
* The transient ramps vctrl up the window at 25 mV/ns, about what a whole-period UP pulse
* gives the 1.25 pF filter during acquisition, and back down.
.param ramp_low=0.4 ramp_high={vdd-0.45}
.param ramp_time={(ramp_high-ramp_low)/25e6}
Vctrl vctrl 0 dc {vc} pwl(0 {ramp_low} 5n {ramp_low} {5n+ramp_time} {ramp_high} {10n+ramp_time} {ramp_high} {10n+2*ramp_time} {ramp_low})
Vinj vsense vrep dc 0 ac 0
Iout vss vrep dc 0 ac 0

.control
set num_threads=1
op
let top = v(vdd) - 0.35
set top = "$&top"
let mid = (0.3 + top) / 2
set mid = "$&mid"

* DC tracking over the loop window at the trim codes with the largest idle current into vrep
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
reset
dc Vctrl 0.3 $top 0.01
let error0 = 1e3 * abs(v(vrep) - v(vctrl))
let offset0 = vecmax(error0)
set offset0 = "$&offset0"
echo "code 0 offset_mv = $&offset0"
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
reset
dc Vctrl 0.3 $top 0.01
let error1 = 1e3 * abs(v(vrep) - v(vctrl))
let offset1 = vecmax(error1)
set offset1 = "$&offset1"
echo "code 15 offset_mv = $&offset1"

* Loop gain T = -v(vrep)/v(vsense) at both ends and the middle of the window, codes 0 and 15
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam vc=0.3
reset
alter Vinj ac = 1
alter Iout ac = 0
ac dec 40 1k 3g
let gain0 = db(-v(vrep) / v(vsense))
let phase0 = 180 / pi * cph(-v(vrep) / v(vsense))
meas ac ugf0 when gain0=0
meas ac ph0 find phase0 at=ugf0
meas ac dc_gain0 find gain0 at=1k
let pm0 = 180 + ph0
set pm0 = "$&pm0"
set ugf0 = "$&ugf0"
echo "code 0 vctrl low pm_deg = $&pm0 ugf_hz = $&ugf0 dc_gain_db = $&dc_gain0"
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam vc=$mid
reset
alter Vinj ac = 1
alter Iout ac = 0
ac dec 40 1k 3g
let gain1 = db(-v(vrep) / v(vsense))
let phase1 = 180 / pi * cph(-v(vrep) / v(vsense))
meas ac ugf1 when gain1=0
meas ac ph1 find phase1 at=ugf1
meas ac dc_gain1 find gain1 at=1k
let pm1 = 180 + ph1
set pm1 = "$&pm1"
set ugf1 = "$&ugf1"
echo "code 0 vctrl mid pm_deg = $&pm1 ugf_hz = $&ugf1 dc_gain_db = $&dc_gain1"
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam vc=$top
reset
alter Vinj ac = 1
alter Iout ac = 0
ac dec 40 1k 3g
let gain2 = db(-v(vrep) / v(vsense))
let phase2 = 180 / pi * cph(-v(vrep) / v(vsense))
meas ac ugf2 when gain2=0
meas ac ph2 find phase2 at=ugf2
meas ac dc_gain2 find gain2 at=1k
let pm2 = 180 + ph2
set pm2 = "$&pm2"
set ugf2 = "$&ugf2"
echo "code 0 vctrl high pm_deg = $&pm2 ugf_hz = $&ugf2 dc_gain_db = $&dc_gain2"
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam vc=0.3
reset
alter Vinj ac = 1
alter Iout ac = 0
ac dec 40 1k 3g
let gain3 = db(-v(vrep) / v(vsense))
let phase3 = 180 / pi * cph(-v(vrep) / v(vsense))
meas ac ugf3 when gain3=0
meas ac ph3 find phase3 at=ugf3
meas ac dc_gain3 find gain3 at=1k
let pm3 = 180 + ph3
set pm3 = "$&pm3"
set ugf3 = "$&ugf3"
echo "code 15 vctrl low pm_deg = $&pm3 ugf_hz = $&ugf3 dc_gain_db = $&dc_gain3"
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam vc=$mid
reset
alter Vinj ac = 1
alter Iout ac = 0
ac dec 40 1k 3g
let gain4 = db(-v(vrep) / v(vsense))
let phase4 = 180 / pi * cph(-v(vrep) / v(vsense))
meas ac ugf4 when gain4=0
meas ac ph4 find phase4 at=ugf4
meas ac dc_gain4 find gain4 at=1k
let pm4 = 180 + ph4
set pm4 = "$&pm4"
set ugf4 = "$&ugf4"
echo "code 15 vctrl mid pm_deg = $&pm4 ugf_hz = $&ugf4 dc_gain_db = $&dc_gain4"
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam vc=$top
reset
alter Vinj ac = 1
alter Iout ac = 0
ac dec 40 1k 3g
let gain5 = db(-v(vrep) / v(vsense))
let phase5 = 180 / pi * cph(-v(vrep) / v(vsense))
meas ac ugf5 when gain5=0
meas ac ph5 find phase5 at=ugf5
meas ac dc_gain5 find gain5 at=1k
let pm5 = 180 + ph5
set pm5 = "$&pm5"
set ugf5 = "$&ugf5"
echo "code 15 vctrl high pm_deg = $&pm5 ugf_hz = $&ugf5 dc_gain_db = $&dc_gain5"

* Closed-loop output impedance at mid-window, code 0
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam vc=$mid
reset
alter Vinj ac = 0
alter Iout ac = 1
ac dec 40 1k 3g
let zout = abs(v(vrep))
meas ac z_dc find zout at=1k
meas ac z_400m find zout at=400e6
meas ac z_peak max zout from=1k to=400e6

let pm = min(min(min($pm0, $pm1), min($pm2, $pm3)), min($pm4, $pm5))
let ugf_low = min(min(min($ugf0, $ugf1), min($ugf2, $ugf3)), min($ugf4, $ugf5))
let offset = max($offset0, $offset1)
echo "phase_margin_deg = $&pm"
let ugf_mhz = ugf_low / 1e6
echo "ugf_min_mhz = $&ugf_mhz"
echo "offset_max_mv = $&offset"
echo "rout_dc_ohm = $&z_dc"
echo "rout_400mhz_ohm = $&z_400m"
echo "rout_peak_ohm = $&z_peak"

* Large-signal following of a vctrl ramp, code 8, once the first 10 ns of each ramp are past
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=1
reset
alter Vinj ac = 0
alter Iout ac = 0
tran 20p 110n
let ramp_end = 5e-9 + ($top - 0.1 - 0.4) / 25e6
let rise_from = 15e-9
let fall_from = ramp_end + 15e-9
let fall_to = 2 * ramp_end
let lag = abs(v(vrep) - v(vctrl))
meas tran lag_rising max lag from=$&rise_from to=$&ramp_end
meas tran lag_falling max lag from=$&fall_from to=$&fall_to
let ramp_lag = 1e3 * max(lag_rising, lag_falling)
echo "ramp_lag_mv = $&ramp_lag"
quit
.endc

.end
