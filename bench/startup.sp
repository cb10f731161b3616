Gratingtap bias and clamp reference start-up from a supply ramp
.include lib/bias_rest_load.spice

Vdd vdd 0 PWL(0 0 1u {vdd})

* ref_clk from a kit buffer on the ramping supply; enable stays low
Vref ref_src 0 PULSE(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)
Rref ref_src ref_in 50
Xclk ref_in 0 0 vdd vdd ref_clk sky130_fd_sc_hd__buf_2
Xen 0 0 0 vdd vdd enable sky130_fd_sc_hd__buf_1
Xretime ref_clk enable ref_p ref_n en_int run vdd 0 gt_enable_retime

* vctrl at mid-supply, as the loop filter holds it
Vctrl vctrl 0 PWL(0 0 1u {vdd/2})

Xclamp ref_clk iclamp_out vdd 0 gt_clamp_ref
Vclamp_sense iclamp_out iclamp 0
Xbias vctrl iclamp vbp vbn ibias vdd 0 gt_bias

* loads: the starving devices of the resting line, and the pump's input diode
Xload vbp vbn vdd 0 gt_bias_rest_load
Vsense ibias ibias_diode 0
Xpump_diode ibias_diode ibias_diode 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.option klu
.control
save v(vdd) i(vsense) i(vclamp_sense) v(vbn) v(vbp)
tran 50p 2u 0 250p

* last time any of the pump current, the clamp current, vbn and vdd - vbp leaves 1% of its final value
meas tran pump_final avg i(vsense) from=1.7u to=2u
meas tran vbn_final avg v(vbn) from=1.7u to=2u
let vsg = v(vdd) - v(vbp)
meas tran vsg_final avg vsg from=1.7u to=2u
meas tran clamp_final avg i(vclamp_sense) from=1.7u to=2u
let dev_pump = abs(i(vsense) / pump_final - 1)
let dev_vbn = abs(v(vbn) / vbn_final - 1)
let dev_vbp = abs(vsg / vsg_final - 1)
let dev_clamp = abs(i(vclamp_sense) / clamp_final - 1)
let worst = dev_pump
let worst = (dev_vbn gt worst) * dev_vbn + (dev_vbn le worst) * worst
let worst = (dev_vbp gt worst) * dev_vbp + (dev_vbp le worst) * worst
let worst = (dev_clamp gt worst) * dev_clamp + (dev_clamp le worst) * worst
meas tran settle when worst=0.01 fall=last

* a crossing inside the averaging window means the outputs were still moving at the end
if settle gt 1.7e-6
  echo "Error: the bias had not settled before the averaging window"
  quit 1
end
let settle_us = settle * 1e6
echo "settle_us = $&settle_us"

* final bias, for comparing loads
echo "vsg_final_v = $&vsg_final"
echo "vbn_final_v = $&vbn_final"
quit
.endc
.end
