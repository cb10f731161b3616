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

* Start and stop: 0.2, 1.3 and 2.4 ns, each at four start phases a quarter bin apart.
* Starts follow 28 ns + group + k (p T + LSB/4), with groups at 0, 4 T and 8 T and p = 1, 1, 2,
* so that every code can be read before the next start moves the start word.
Vstart start_source 0 PWL(0 0
+ 2.800000e-08 0 2.805000e-08 {vdd} 2.900000e-08 {vdd} 2.905000e-08 0
+ 3.050977e-08 0 3.055977e-08 {vdd} 3.150977e-08 {vdd} 3.155977e-08 0
+ 3.301953e-08 0 3.306953e-08 {vdd} 3.401953e-08 {vdd} 3.406953e-08 0
+ 3.552930e-08 0 3.557930e-08 {vdd} 3.652930e-08 {vdd} 3.657930e-08 0
+ 3.800000e-08 0 3.805000e-08 {vdd} 3.900000e-08 {vdd} 3.905000e-08 0
+ 4.050977e-08 0 4.055977e-08 {vdd} 4.150977e-08 {vdd} 4.155977e-08 0
+ 4.301953e-08 0 4.306953e-08 {vdd} 4.401953e-08 {vdd} 4.406953e-08 0
+ 4.552930e-08 0 4.557930e-08 {vdd} 4.652930e-08 {vdd} 4.657930e-08 0
+ 4.800000e-08 0 4.805000e-08 {vdd} 4.900000e-08 {vdd} 4.905000e-08 0
+ 5.300977e-08 0 5.305977e-08 {vdd} 5.400977e-08 {vdd} 5.405977e-08 0
+ 5.801953e-08 0 5.806953e-08 {vdd} 5.901953e-08 {vdd} 5.906953e-08 0
+ 6.302930e-08 0 6.307930e-08 {vdd} 6.402930e-08 {vdd} 6.407930e-08 0)
Rstart start_source start_drive 200
Xstart_buffer start_drive 0 0 vdd vdd start sky130_fd_sc_hd__buf_4
Vstop stop_source 0 PWL(0 0
+ 2.820000e-08 0 2.825000e-08 {vdd} 2.920000e-08 {vdd} 2.925000e-08 0
+ 3.070977e-08 0 3.075977e-08 {vdd} 3.170977e-08 {vdd} 3.175977e-08 0
+ 3.321953e-08 0 3.326953e-08 {vdd} 3.421953e-08 {vdd} 3.426953e-08 0
+ 3.572930e-08 0 3.577930e-08 {vdd} 3.672930e-08 {vdd} 3.677930e-08 0
+ 3.930000e-08 0 3.935000e-08 {vdd} 4.030000e-08 {vdd} 4.035000e-08 0
+ 4.180977e-08 0 4.185977e-08 {vdd} 4.280977e-08 {vdd} 4.285977e-08 0
+ 4.431953e-08 0 4.436953e-08 {vdd} 4.531953e-08 {vdd} 4.536953e-08 0
+ 4.682930e-08 0 4.687930e-08 {vdd} 4.782930e-08 {vdd} 4.787930e-08 0
+ 5.040000e-08 0 5.045000e-08 {vdd} 5.140000e-08 {vdd} 5.145000e-08 0
+ 5.540977e-08 0 5.545977e-08 {vdd} 5.640977e-08 {vdd} 5.645977e-08 0
+ 6.041953e-08 0 6.046953e-08 {vdd} 6.141953e-08 {vdd} 6.146953e-08 0
+ 6.542930e-08 0 6.547930e-08 {vdd} 6.642930e-08 {vdd} 6.647930e-08 0)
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
.tran 5p 68n 0 20p

* Power from whole periods: the DLL idle over the four periods before the first start, and the
* twelve conversions over the sixteen periods from it, averaged. The decoder runs in the
* cosimulation and draws nothing from vdd_macro, so its supply current is not counted.
.meas tran charge_idle integ i(vdd_macro) from=18n to=28n
.meas tran charge_converting integ i(vdd_macro) from=28n to=68n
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
