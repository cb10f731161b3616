* Gratingtap DLL: enable retiming, line, phase detector, pump, filter and bias
.subckt gt_dll ref_clk enable trim0 trim1 trim2 trim3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31 ph32 ph33 ph34 ph35 ph36 ph37 ph38 ph39 ph40 ph41 ph42 ph43 ph44 ph45 ph46 ph47 ph48 ph49 ph50 ph51 ph52 ph53 ph54 ph55 ph56 ph57 ph58 ph59 ph60 ph61 ph62 ph63 vdd vss
Xretime ref_clk enable ref_p ref_n en_int run vdd vss gt_enable_retime
Xline ref_p ref_n vbp vbn tap0 tap16 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31 ph32 ph33 ph34 ph35 ph36 ph37 ph38 ph39 ph40 ph41 ph42 ph43 ph44 ph45 ph46 ph47 ph48 ph49 ph50 ph51 ph52 ph53 ph54 ph55 ph56 ph57 ph58 ph59 ph60 ph61 ph62 ph63 vdd vss gt_line

* Matched tap buffers
* Both are placed beside their taps and see the same wire, so that only the line sets the lock point.
Xbuf_ref tap0 vss vss vdd vdd ref_b sky130_fd_sc_hd__buf_2
Xbuf_fb tap16 vss vss vdd vdd fb_b sky130_fd_sc_hd__buf_2
Cw_ref ref_b vss 3f
Cw_fb fb_b vss 3f

* Loop
* The pump's own bias gates are cp_* here, because vbp is the line's.
* The detector pairs edges from the line's start; run holds its charge back for the first 16 periods.
Xpfd ref_b fb_b en_int run upb dnb vdd vss gt_pfd
Xpump upb dnb trim0 trim1 trim2 trim3 ibias vctrl vrep cp_vbp cp_vcp cp_vcn vdd vss gt_charge_pump
Xpump_buffer vctrl vrep vrep ibias cp_vbp cp_vcp cp_vcn vdd vss gt_pump_buffer
Xfilter vctrl vss gt_loop_filter

* Bias, with the slow-end clamp clocked by ref_clk ahead of the enable gate
Xclamp ref_clk iclamp vdd vss gt_clamp_ref
Xbias vctrl iclamp vbp vbn ibias vdd vss gt_bias
.ends
