* Gratingtap bias reference start-up from a supply ramp
Vdd vdd 0 PWL(0 0 1u {vdd})
Vctrl vctrl 0 PWL(0 0 1u {vdd/2})
Xbias vctrl vbp vbn ibias vdd 0 gt_bias

* Loads: the charge pump's input diode, and one element's starving pair
Vsense ibias ibias_diode 0
Xpump_diode ibias_diode ibias_diode 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xstarve_n xn vbn 0 0 sky130_fd_pr__nfet_01v8 W=16 L=0.25 nf=8 ad=2.61 as=2.61 pd=20.32 ps=20.32
Xstarve_p xp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=0.25 nf=8 ad=7.83 as=7.83 pd=55.32 ps=55.32
Rn xn vdd 2k
Rp xp 0 2k

.tran 1n 4u 0 1n

.control
save i(vsense)
run
meas tran current_final avg i(vsense) from=3.5u to=4u
let deviation = abs(i(vsense)/current_final - 1)
meas tran settle when deviation=0.01 fall=last
let settle_us = settle*1e6
print settle_us
.endc
.end
