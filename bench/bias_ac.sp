Gratingtap bias poles: vctrl to the line's starving gates at the lock point
.include ../spice/gt_line.spice
.include lib/lock_point.spice

Vdd vdd 0 {vdd}

* ref_clk through a kit buffer
Vref ref_src 0 PULSE(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)
Rref ref_src ref_in 50
Xclk ref_in 0 0 vdd vdd ref_clk sky130_fd_sc_hd__buf_2

* vctrl at the lock point, through the loop filter's side of the pin
Vctrl ctrl_src 0 dc {lock_vctrl} ac 1
Rctrl ctrl_src vctrl 100

* clamp reference into its own copy of the bias
* The switched-capacitor reference has no ac operating point, so it runs here in a transient
* first and the bias under test takes its averaged output from Iclamp below.
Xclamp ref_clk clamp_out vdd 0 gt_clamp_ref
Vclamp_sense clamp_out clamp_in 0
Xclamp_bias vctrl clamp_in clamp_vbp clamp_vbn clamp_ibias vdd 0 gt_bias
Xclamp_pump clamp_ibias clamp_ibias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ic v(xclamp.na)={clamp_na} v(xclamp.nb)={clamp_nb} v(xclamp.ng)={clamp_ng} v(xclamp.nc)={clamp_ng}
+ v(xclamp.idle)=0

* bias under test
Iclamp vdd iclamp dc 18u
Xbias vctrl iclamp vbp vbn ibias vdd 0 gt_bias
Vsense ibias ibias_diode 0
Xpump_diode ibias_diode ibias_diode 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* line at rest as the retiming cell leaves it, ref_p low and ref_n high
Vrest_p rest_p_src 0 0
Rrest_p rest_p_src rest_p_in 50
Xrest_p rest_p_in 0 0 vdd vdd ref_p sky130_fd_sc_hd__buf_2
Vrest_n rest_n_src 0 {vdd}
Rrest_n rest_n_src rest_n_in 50
Xrest_n rest_n_in 0 0 vdd vdd ref_n sky130_fd_sc_hd__buf_2
Xline ref_p ref_n vbp vbn tap0 tap16
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31
+ ph32 ph33 ph34 ph35 ph36 ph37 ph38 ph39 ph40 ph41 ph42 ph43 ph44 ph45 ph46 ph47
+ ph48 ph49 ph50 ph51 ph52 ph53 ph54 ph55 ph56 ph57 ph58 ph59 ph60 ph61 ph62 ph63
+ vdd 0 gt_line

.option klu
.control
save i(vclamp_sense) v(vdd) v(vctrl) v(vbn) v(vbp)
tran 10p 200n 0 20p

* clamp current, and a check that it has stopped moving
* A failed meas keeps its old vector, so every meas below starts from a value it cannot return.
let clamp_early = 0
let clamp_late = 0
meas tran clamp_early avg i(vclamp_sense) from=160n to=180n
meas tran clamp_late avg i(vclamp_sense) from=180n to=200n
if clamp_early le 0 or clamp_late le 0
  echo "Error: no clamp current was measured"
  quit 1
end
let clamp_drift = abs(clamp_late / clamp_early - 1)
if clamp_drift gt 0.003
  echo "Error: the clamp reference was still moving at the end of its transient"
  quit 1
end
let clamp_avg = (clamp_early + clamp_late) / 2
alter Iclamp dc = $&clamp_avg
let iclamp_ua = clamp_avg * 1e6
set iclamp_ua = "$&iclamp_ua"

* operating point of the gates
* Values are kept as variables, because each analysis makes a new plot.
op
let lock_vctrl_v = v(vctrl)
let vbn_v = v(vbn)
let vsg_vbp_v = v(vdd) - v(vbp)
set lock_vctrl_v = "$&lock_vctrl_v"
set vbn_v = "$&vbn_v"
set vsg_vbp_v = "$&vsg_vbp_v"

ac dec 40 100k 1g

* both gates relative to their own 100 kHz response
* vdd carries no ac, so the small-signal vdd - vbp is -v(vbp).
let gain_vbn = v(vbn) / v(vctrl)
let gain_vbp = -v(vbp) / v(vctrl)
let rel_vbn = gain_vbn / gain_vbn[0]
let rel_vbp = gain_vbp / gain_vbp[0]
let db_vbn = db(rel_vbn)
let db_vbp = db(rel_vbp)
let lag_vbn = -180 / pi * cph(rel_vbn)
let lag_vbp = -180 / pi * cph(rel_vbp)

let pole_vbn = 0
let pole_vbp = 0
let lag_vbn_16m = -999
let lag_vbp_16m = -999
meas ac pole_vbn when db_vbn=-3.0103 fall=1
meas ac pole_vbp when db_vbp=-3.0103 fall=1
meas ac lag_vbn_16m find lag_vbn at=16e6
meas ac lag_vbp_16m find lag_vbp at=16e6
if pole_vbn le 0 or pole_vbp le 0 or lag_vbn_16m = -999 or lag_vbp_16m = -999
  echo "Error: a gate response did not fall 3 dB below its low-frequency value"
  quit 1
end

let gain_vbn_lf = abs(gain_vbn[0])
let gain_vbp_lf = abs(gain_vbp[0])
let pole_vbn_mhz = pole_vbn / 1e6
let pole_vbp_mhz = pole_vbp / 1e6
let pole_min_mhz = min(pole_vbn_mhz, pole_vbp_mhz)
echo "iclamp_ua = $iclamp_ua"
echo "lock_vctrl_v = $lock_vctrl_v"
echo "vbn_v = $vbn_v"
echo "vsg_vbp_v = $vsg_vbp_v"
echo "gain_vbn_lf = $&gain_vbn_lf"
echo "gain_vbp_lf = $&gain_vbp_lf"
echo "pole_vbn_mhz = $&pole_vbn_mhz"
echo "pole_vbp_mhz = $&pole_vbp_mhz"
echo "pole_min_mhz = $&pole_min_mhz"
echo "lag_vbn_16mhz_deg = $&lag_vbn_16m"
echo "lag_vbp_16mhz_deg = $&lag_vbp_16m"
quit
.endc
.end
