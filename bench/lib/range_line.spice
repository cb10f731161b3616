* One line of the range benches: retiming cell, clamp reference, bias and line, with the phase
* detector's tap buffers and the banks' loads on every phase, vctrl from the ctrl pin
.subckt range_line ref_clk enable ctrl en_int tap0 tap16 ph16 ph32 ph48 vdd vss
Xretime ref_clk enable ref_p ref_n en_int run vdd vss gt_enable_retime
Xclamp ref_clk iclamp vdd vss gt_clamp_ref
Xbias ctrl iclamp vbp vbn ibias vdd vss gt_bias
Xline ref_p ref_n vbp vbn tap0 tap16
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31
+ ph32 ph33 ph34 ph35 ph36 ph37 ph38 ph39 ph40 ph41 ph42 ph43 ph44 ph45 ph46 ph47
+ ph48 ph49 ph50 ph51 ph52 ph53 ph54 ph55 ph56 ph57 ph58 ph59 ph60 ph61 ph62 ph63
+ vdd vss gt_line
* the pump's bias input, as a diode
Xib ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the phase detector's tap buffers, as in gt_dll
Xbuf_ref tap0 vss vss vdd vdd ref_b sky130_fd_sc_hd__buf_2
Xbuf_fb tap16 vss vss vdd vdd fb_b sky130_fd_sc_hd__buf_2
Cw_ref ref_b vss 3f
Cw_fb fb_b vss 3f

Xload0 ph0 vdd vss gt_phase_load
Xload1 ph1 vdd vss gt_phase_load
Xload2 ph2 vdd vss gt_phase_load
Xload3 ph3 vdd vss gt_phase_load
Xload4 ph4 vdd vss gt_phase_load
Xload5 ph5 vdd vss gt_phase_load
Xload6 ph6 vdd vss gt_phase_load
Xload7 ph7 vdd vss gt_phase_load
Xload8 ph8 vdd vss gt_phase_load
Xload9 ph9 vdd vss gt_phase_load
Xload10 ph10 vdd vss gt_phase_load
Xload11 ph11 vdd vss gt_phase_load
Xload12 ph12 vdd vss gt_phase_load
Xload13 ph13 vdd vss gt_phase_load
Xload14 ph14 vdd vss gt_phase_load
Xload15 ph15 vdd vss gt_phase_load
Xload16 ph16 vdd vss gt_phase_load
Xload17 ph17 vdd vss gt_phase_load
Xload18 ph18 vdd vss gt_phase_load
Xload19 ph19 vdd vss gt_phase_load
Xload20 ph20 vdd vss gt_phase_load
Xload21 ph21 vdd vss gt_phase_load
Xload22 ph22 vdd vss gt_phase_load
Xload23 ph23 vdd vss gt_phase_load
Xload24 ph24 vdd vss gt_phase_load
Xload25 ph25 vdd vss gt_phase_load
Xload26 ph26 vdd vss gt_phase_load
Xload27 ph27 vdd vss gt_phase_load
Xload28 ph28 vdd vss gt_phase_load
Xload29 ph29 vdd vss gt_phase_load
Xload30 ph30 vdd vss gt_phase_load
Xload31 ph31 vdd vss gt_phase_load
Xload32 ph32 vdd vss gt_phase_load
Xload33 ph33 vdd vss gt_phase_load
Xload34 ph34 vdd vss gt_phase_load
Xload35 ph35 vdd vss gt_phase_load
Xload36 ph36 vdd vss gt_phase_load
Xload37 ph37 vdd vss gt_phase_load
Xload38 ph38 vdd vss gt_phase_load
Xload39 ph39 vdd vss gt_phase_load
Xload40 ph40 vdd vss gt_phase_load
Xload41 ph41 vdd vss gt_phase_load
Xload42 ph42 vdd vss gt_phase_load
Xload43 ph43 vdd vss gt_phase_load
Xload44 ph44 vdd vss gt_phase_load
Xload45 ph45 vdd vss gt_phase_load
Xload46 ph46 vdd vss gt_phase_load
Xload47 ph47 vdd vss gt_phase_load
Xload48 ph48 vdd vss gt_phase_load
Xload49 ph49 vdd vss gt_phase_load
Xload50 ph50 vdd vss gt_phase_load
Xload51 ph51 vdd vss gt_phase_load
Xload52 ph52 vdd vss gt_phase_load
Xload53 ph53 vdd vss gt_phase_load
Xload54 ph54 vdd vss gt_phase_load
Xload55 ph55 vdd vss gt_phase_load
Xload56 ph56 vdd vss gt_phase_load
Xload57 ph57 vdd vss gt_phase_load
Xload58 ph58 vdd vss gt_phase_load
Xload59 ph59 vdd vss gt_phase_load
Xload60 ph60 vdd vss gt_phase_load
Xload61 ph61 vdd vss gt_phase_load
Xload62 ph62 vdd vss gt_phase_load
Xload63 ph63 vdd vss gt_phase_load
.ends
