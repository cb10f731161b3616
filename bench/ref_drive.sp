* Gratingtap reference drive: skew between ref_p and ref_n at E-1's inputs
.include ../spice/gt_line.spice
.include lib/loads.spice
.include lib/reference.spice
.include lib/lock_point.spice

Vdd vdd 0 {vdd}

* enable through a kit buffer
* Enable stays low for four falling edges of ref_clk, so the shift clears whatever state the flops start in.
Ven enable_source 0 PWL(0 0 10.5n 0 10.55n {vdd})
Ren enable_source enable_drive 200
Xen_buffer enable_drive 0 0 vdd vdd enable sky130_fd_sc_hd__buf_2

Xretime ref_clk enable ref_p ref_n en_int run vdd 0 gt_enable_retime

* en_int as the phase detector's clear and hold inputs load it
Xclear ref_b vdd en_int 0 0 vdd vdd armed sky130_fd_sc_hd__dfrtp_1
Xhold en_int 0 0 vdd vdd hold sky130_fd_sc_hd__inv_1

* line on a fixed bias near its lock point at tt
* E-1 is the load that matters here, and its gate load barely moves with the bias.
Vctrl vctrl 0 0.65
Xclamp ref_clk iclamp vdd 0 gt_clamp_ref
Xbias vctrl iclamp vbp vbn ibias vdd 0 gt_bias
.ic v(xclamp.na)={clamp_na} v(xclamp.nb)={clamp_nb} v(xclamp.ng)={clamp_ng} v(xclamp.nc)={clamp_ng}
+ v(xclamp.idle)=0
Xibias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xline ref_p ref_n vbp vbn tap0 tap16 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31 ph32 ph33 ph34 ph35 ph36 ph37 ph38 ph39 ph40 ph41 ph42 ph43 ph44 ph45 ph46 ph47 ph48 ph49 ph50 ph51 ph52 ph53 ph54 ph55 ph56 ph57 ph58 ph59 ph60 ph61 ph62 ph63 vdd 0 gt_line

* tap buffers as in gt_dll
Xbuf_ref tap0 0 0 vdd vdd ref_b sky130_fd_sc_hd__buf_2
Xbuf_fb tap16 0 0 vdd vdd fb_b sky130_fd_sc_hd__buf_2
Cw_ref ref_b 0 3f
Cw_fb fb_b 0 3f

* sense outputs loaded as the banks load them
Xload0 ph0 vdd 0 gt_phase_load
Xload1 ph1 vdd 0 gt_phase_load
Xload2 ph2 vdd 0 gt_phase_load
Xload3 ph3 vdd 0 gt_phase_load
Xload4 ph4 vdd 0 gt_phase_load
Xload5 ph5 vdd 0 gt_phase_load
Xload6 ph6 vdd 0 gt_phase_load
Xload7 ph7 vdd 0 gt_phase_load
Xload8 ph8 vdd 0 gt_phase_load
Xload9 ph9 vdd 0 gt_phase_load
Xload10 ph10 vdd 0 gt_phase_load
Xload11 ph11 vdd 0 gt_phase_load
Xload12 ph12 vdd 0 gt_phase_load
Xload13 ph13 vdd 0 gt_phase_load
Xload14 ph14 vdd 0 gt_phase_load
Xload15 ph15 vdd 0 gt_phase_load
Xload16 ph16 vdd 0 gt_phase_load
Xload17 ph17 vdd 0 gt_phase_load
Xload18 ph18 vdd 0 gt_phase_load
Xload19 ph19 vdd 0 gt_phase_load
Xload20 ph20 vdd 0 gt_phase_load
Xload21 ph21 vdd 0 gt_phase_load
Xload22 ph22 vdd 0 gt_phase_load
Xload23 ph23 vdd 0 gt_phase_load
Xload24 ph24 vdd 0 gt_phase_load
Xload25 ph25 vdd 0 gt_phase_load
Xload26 ph26 vdd 0 gt_phase_load
Xload27 ph27 vdd 0 gt_phase_load
Xload28 ph28 vdd 0 gt_phase_load
Xload29 ph29 vdd 0 gt_phase_load
Xload30 ph30 vdd 0 gt_phase_load
Xload31 ph31 vdd 0 gt_phase_load
Xload32 ph32 vdd 0 gt_phase_load
Xload33 ph33 vdd 0 gt_phase_load
Xload34 ph34 vdd 0 gt_phase_load
Xload35 ph35 vdd 0 gt_phase_load
Xload36 ph36 vdd 0 gt_phase_load
Xload37 ph37 vdd 0 gt_phase_load
Xload38 ph38 vdd 0 gt_phase_load
Xload39 ph39 vdd 0 gt_phase_load
Xload40 ph40 vdd 0 gt_phase_load
Xload41 ph41 vdd 0 gt_phase_load
Xload42 ph42 vdd 0 gt_phase_load
Xload43 ph43 vdd 0 gt_phase_load
Xload44 ph44 vdd 0 gt_phase_load
Xload45 ph45 vdd 0 gt_phase_load
Xload46 ph46 vdd 0 gt_phase_load
Xload47 ph47 vdd 0 gt_phase_load
Xload48 ph48 vdd 0 gt_phase_load
Xload49 ph49 vdd 0 gt_phase_load
Xload50 ph50 vdd 0 gt_phase_load
Xload51 ph51 vdd 0 gt_phase_load
Xload52 ph52 vdd 0 gt_phase_load
Xload53 ph53 vdd 0 gt_phase_load
Xload54 ph54 vdd 0 gt_phase_load
Xload55 ph55 vdd 0 gt_phase_load
Xload56 ph56 vdd 0 gt_phase_load
Xload57 ph57 vdd 0 gt_phase_load
Xload58 ph58 vdd 0 gt_phase_load
Xload59 ph59 vdd 0 gt_phase_load
Xload60 ph60 vdd 0 gt_phase_load
Xload61 ph61 vdd 0 gt_phase_load
Xload62 ph62 vdd 0 gt_phase_load
Xload63 ph63 vdd 0 gt_phase_load

.control
save v(vdd) v(en_int) v(ref_p) v(ref_n)
tran 5p 26n 0 5p
let half = v(vdd)[0] / 2

* second edge of each kind after en_int rises
meas tran enabled when v(en_int)=$&half rise=1
meas tran p_rise when v(ref_p)=$&half rise=2 td=$&enabled
meas tran n_fall when v(ref_n)=$&half fall=2 td=$&enabled
meas tran p_fall when v(ref_p)=$&half fall=2 td=$&enabled
meas tran n_rise when v(ref_n)=$&half rise=2 td=$&enabled

let rise_skew = (p_rise - n_fall) * 1e12
let fall_skew = (p_fall - n_rise) * 1e12
let skew_ps = abs(rise_skew)
if abs(fall_skew) > skew_ps
  let skew_ps = abs(fall_skew)
end
echo "ref_p rising after ref_n falling: $&rise_skew ps, ref_p falling after ref_n rising: $&fall_skew ps"
echo "skew_ps = $&skew_ps"
quit
.endc
.end
