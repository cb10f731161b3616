Gratingtap bias and clamp reference start-up from a supply ramp
.include ../spice/gt_line.spice
.include lib/loads.spice

Vdd vdd 0 PWL(0 0 1u {vdd})

* ref_clk from a kit buffer on the ramping supply; enable stays low
Vref ref_src 0 PULSE(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)
Rref ref_src ref_in 50
Xclk ref_in 0 0 vdd vdd ref_clk sky130_fd_sc_hd__buf_2
Xen 0 0 0 vdd vdd enable sky130_fd_sc_hd__buf_1
Xretime ref_clk enable ref_p ref_n en_int vdd 0 gt_enable_retime

* vctrl at mid-supply, as the loop filter holds it
Vctrl vctrl 0 PWL(0 0 1u {vdd/2})

Xclamp ref_clk iclamp_out vdd 0 gt_clamp_ref
Vclamp_sense iclamp_out iclamp 0
Xbias vctrl iclamp vbp vbn ibias vdd 0 gt_bias

* loads: the whole line with its phase loads, and the pump's input diode
Xline ref_p ref_n vbp vbn tap0 tap16
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31
+ ph32 ph33 ph34 ph35 ph36 ph37 ph38 ph39 ph40 ph41 ph42 ph43 ph44 ph45 ph46 ph47
+ ph48 ph49 ph50 ph51 ph52 ph53 ph54 ph55 ph56 ph57 ph58 ph59 ph60 ph61 ph62 ph63
+ vdd 0 gt_line
XL0 ph0 vdd 0 gt_phase_load
XL1 ph1 vdd 0 gt_phase_load
XL2 ph2 vdd 0 gt_phase_load
XL3 ph3 vdd 0 gt_phase_load
XL4 ph4 vdd 0 gt_phase_load
XL5 ph5 vdd 0 gt_phase_load
XL6 ph6 vdd 0 gt_phase_load
XL7 ph7 vdd 0 gt_phase_load
XL8 ph8 vdd 0 gt_phase_load
XL9 ph9 vdd 0 gt_phase_load
XL10 ph10 vdd 0 gt_phase_load
XL11 ph11 vdd 0 gt_phase_load
XL12 ph12 vdd 0 gt_phase_load
XL13 ph13 vdd 0 gt_phase_load
XL14 ph14 vdd 0 gt_phase_load
XL15 ph15 vdd 0 gt_phase_load
XL16 ph16 vdd 0 gt_phase_load
XL17 ph17 vdd 0 gt_phase_load
XL18 ph18 vdd 0 gt_phase_load
XL19 ph19 vdd 0 gt_phase_load
XL20 ph20 vdd 0 gt_phase_load
XL21 ph21 vdd 0 gt_phase_load
XL22 ph22 vdd 0 gt_phase_load
XL23 ph23 vdd 0 gt_phase_load
XL24 ph24 vdd 0 gt_phase_load
XL25 ph25 vdd 0 gt_phase_load
XL26 ph26 vdd 0 gt_phase_load
XL27 ph27 vdd 0 gt_phase_load
XL28 ph28 vdd 0 gt_phase_load
XL29 ph29 vdd 0 gt_phase_load
XL30 ph30 vdd 0 gt_phase_load
XL31 ph31 vdd 0 gt_phase_load
XL32 ph32 vdd 0 gt_phase_load
XL33 ph33 vdd 0 gt_phase_load
XL34 ph34 vdd 0 gt_phase_load
XL35 ph35 vdd 0 gt_phase_load
XL36 ph36 vdd 0 gt_phase_load
XL37 ph37 vdd 0 gt_phase_load
XL38 ph38 vdd 0 gt_phase_load
XL39 ph39 vdd 0 gt_phase_load
XL40 ph40 vdd 0 gt_phase_load
XL41 ph41 vdd 0 gt_phase_load
XL42 ph42 vdd 0 gt_phase_load
XL43 ph43 vdd 0 gt_phase_load
XL44 ph44 vdd 0 gt_phase_load
XL45 ph45 vdd 0 gt_phase_load
XL46 ph46 vdd 0 gt_phase_load
XL47 ph47 vdd 0 gt_phase_load
XL48 ph48 vdd 0 gt_phase_load
XL49 ph49 vdd 0 gt_phase_load
XL50 ph50 vdd 0 gt_phase_load
XL51 ph51 vdd 0 gt_phase_load
XL52 ph52 vdd 0 gt_phase_load
XL53 ph53 vdd 0 gt_phase_load
XL54 ph54 vdd 0 gt_phase_load
XL55 ph55 vdd 0 gt_phase_load
XL56 ph56 vdd 0 gt_phase_load
XL57 ph57 vdd 0 gt_phase_load
XL58 ph58 vdd 0 gt_phase_load
XL59 ph59 vdd 0 gt_phase_load
XL60 ph60 vdd 0 gt_phase_load
XL61 ph61 vdd 0 gt_phase_load
XL62 ph62 vdd 0 gt_phase_load
XL63 ph63 vdd 0 gt_phase_load
Vsense ibias ibias_diode 0
Xpump_diode ibias_diode ibias_diode 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.option klu
.control
save v(vdd) i(vsense) i(vclamp_sense) v(vbn) v(vbp)
tran 50p 3u 0 50p

* last time any of the pump current, the clamp current, vbn and vdd - vbp leaves 1% of its final value
meas tran pump_final avg i(vsense) from=2.7u to=3u
meas tran vbn_final avg v(vbn) from=2.7u to=3u
let vsg = v(vdd) - v(vbp)
meas tran vsg_final avg vsg from=2.7u to=3u
meas tran clamp_final avg i(vclamp_sense) from=2.7u to=3u
let dev_pump = abs(i(vsense) / pump_final - 1)
let dev_vbn = abs(v(vbn) / vbn_final - 1)
let dev_vbp = abs(vsg / vsg_final - 1)
let dev_clamp = abs(i(vclamp_sense) / clamp_final - 1)
let worst = dev_pump
let worst = (dev_vbn > worst) * dev_vbn + (dev_vbn <= worst) * worst
let worst = (dev_vbp > worst) * dev_vbp + (dev_vbp <= worst) * worst
let worst = (dev_clamp > worst) * dev_clamp + (dev_clamp <= worst) * worst
meas tran settle when worst=0.01 fall=last
let settle_us = settle * 1e6
echo "settle_us = $&settle_us"
quit
.endc
.end
