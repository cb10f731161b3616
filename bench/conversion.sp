* Gratingtap whole circuit: twelve conversions from lock, and power
.include ../spice/gt_line.spice
.include ../spice/gt_dll.spice
.include ../spice/gt_bank.spice
.include ../spice/gt_decoder_cosim.spice
.include ../spice/gratingtap.spice
.include lib/lock_point.spice
.include lib/reference.spice

.param code=8
.param enable_at=5.4n

* Macro supply apart from the bench's drivers, so that its power is measured alone
Vdd_macro vdd_macro 0 {vdd}
Vdd vdd 0 {vdd}

* Enable through a kit buffer, in the middle of ref_clk's low phase
Ven enable_source 0 PWL(0 0 {enable_at} 0 '{enable_at}+50p' {vdd})
Ren enable_source enable_drive 200
Xen_buffer enable_drive 0 0 vdd vdd enable sky130_fd_sc_hd__buf_2

* The first edges through the line at rest run up to 90 ps early and push the loop off lock,
* and at tt it overshoots and comes back within 6 ps of its lock point about 29 cycles after
* the line starts, so the first start waits that long.
* Start and stop: 0.2, 1.3 and 2.4 ns, each at four start phases a quarter bin apart.
* Starts follow 88 ns + group + k (p T + LSB/4), with groups at 0, 4 T and 8 T and p = 1, 1, 2,
* so that every code can be read before the next start moves the start word.
Vstart start_source 0 PWL(0 0
+ 8.800000e-08 0 8.805000e-08 {vdd} 8.900000e-08 {vdd} 8.905000e-08 0
+ 9.050977e-08 0 9.055977e-08 {vdd} 9.150977e-08 {vdd} 9.155977e-08 0
+ 9.301953e-08 0 9.306953e-08 {vdd} 9.401953e-08 {vdd} 9.406953e-08 0
+ 9.552930e-08 0 9.557930e-08 {vdd} 9.652930e-08 {vdd} 9.657930e-08 0
+ 9.800000e-08 0 9.805000e-08 {vdd} 9.900000e-08 {vdd} 9.905000e-08 0
+ 1.005098e-07 0 1.005598e-07 {vdd} 1.015098e-07 {vdd} 1.015598e-07 0
+ 1.030195e-07 0 1.030695e-07 {vdd} 1.040195e-07 {vdd} 1.040695e-07 0
+ 1.055293e-07 0 1.055793e-07 {vdd} 1.065293e-07 {vdd} 1.065793e-07 0
+ 1.080000e-07 0 1.080500e-07 {vdd} 1.090000e-07 {vdd} 1.090500e-07 0
+ 1.130098e-07 0 1.130598e-07 {vdd} 1.140098e-07 {vdd} 1.140598e-07 0
+ 1.180195e-07 0 1.180695e-07 {vdd} 1.190195e-07 {vdd} 1.190695e-07 0
+ 1.230293e-07 0 1.230793e-07 {vdd} 1.240293e-07 {vdd} 1.240793e-07 0)
Rstart start_source start_drive 200
Xstart_buffer start_drive 0 0 vdd vdd start sky130_fd_sc_hd__buf_4
Vstop stop_source 0 PWL(0 0
+ 8.820000e-08 0 8.825000e-08 {vdd} 8.920000e-08 {vdd} 8.925000e-08 0
+ 9.070977e-08 0 9.075977e-08 {vdd} 9.170977e-08 {vdd} 9.175977e-08 0
+ 9.321953e-08 0 9.326953e-08 {vdd} 9.421953e-08 {vdd} 9.426953e-08 0
+ 9.572930e-08 0 9.577930e-08 {vdd} 9.672930e-08 {vdd} 9.677930e-08 0
+ 9.930000e-08 0 9.935000e-08 {vdd} 1.003000e-07 {vdd} 1.003500e-07 0
+ 1.018098e-07 0 1.018598e-07 {vdd} 1.028098e-07 {vdd} 1.028598e-07 0
+ 1.043195e-07 0 1.043695e-07 {vdd} 1.053195e-07 {vdd} 1.053695e-07 0
+ 1.068293e-07 0 1.068793e-07 {vdd} 1.078293e-07 {vdd} 1.078793e-07 0
+ 1.104000e-07 0 1.104500e-07 {vdd} 1.114000e-07 {vdd} 1.114500e-07 0
+ 1.154098e-07 0 1.154598e-07 {vdd} 1.164098e-07 {vdd} 1.164598e-07 0
+ 1.204195e-07 0 1.204695e-07 {vdd} 1.214195e-07 {vdd} 1.214695e-07 0
+ 1.254293e-07 0 1.254793e-07 {vdd} 1.264293e-07 {vdd} 1.264793e-07 0)
Rstop stop_source stop_drive 200
Xstop_buffer stop_drive 0 0 vdd vdd stop sky130_fd_sc_hd__buf_4

* Readout reset released before the first start
Vrst rst_source 0 PWL(0 0 10n 0 10.05n {vdd})
Rrst rst_source rst_drive 200
Xrst_buffer rst_drive 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

* Trim code on pins
.include lib/trim_pins.spice

Xtdc ref_clk enable trim0 trim1 trim2 trim3 start stop rst_n code0 code1 code2 code3 code4 code5 error vdd_macro 0 gratingtap

* Code pins into a register's D input each, estimated
Ccode0 code0 0 2f
Ccode1 code1 0 2f
Ccode2 code2 0 2f
Ccode3 code3 0 2f
Ccode4 code4 0 2f
Ccode5 code5 0 2f
Cerror error 0 2f

.ic v(xtdc.xdll.vctrl)={lock_vctrl}
* The clamp reference starts settled from .ic, which stands in for the 60 ns of ref_clk before enable.
.ic v(xtdc.xdll.xclamp.na)={clamp_na} v(xtdc.xdll.xclamp.nb)={clamp_nb} v(xtdc.xdll.xclamp.ng)={clamp_ng}
* The reading error is judged in whole bins, so a 20 ps step is fine enough.
.option klu
.tran 5p 128n 0 20p

* Power from whole periods: the DLL idle over the four periods before the first start, and the
* twelve conversions over the sixteen periods from it, averaged. The decoder runs in the
* cosimulation and draws nothing from vdd_macro, so its supply current is not counted.
.meas tran charge_idle integ i(vdd_macro) from=78n to=88n
.meas tran charge_converting integ i(vdd_macro) from=88n to=128n
.meas tran power_idle_mw param='-charge_idle*vdd/10e-9*1e3'
.meas tran energy_conversion_pj param='(-charge_converting*vdd - power_idle_mw*1e-3*40e-9)/12*1e12'
.meas tran power_mw param='power_idle_mw + energy_conversion_pj*1e-12*10e6*1e3'

.control
save v(start) v(stop) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(error) v(xtdc.xdll.tap0) v(xtdc.xdll.tap16) i(vdd_macro)
run
wrdata conversions.txt v(start) v(stop) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(error) v(xtdc.xdll.tap0) v(xtdc.xdll.tap16)
* Without quit this deck ran its transient a second time after the control block.
quit
.endc
.end
