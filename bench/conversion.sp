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

* The first edges through the line at rest run up to 80 ps early and push the loop off lock,
* which takes about sixteen cycles to come back at tt, so the first start waits nineteen periods
* after the line starts.
* Start and stop: 0.2, 1.3 and 2.4 ns, each at four start phases a quarter bin apart.
* Starts follow 63 ns + group + k (p T + LSB/4), with groups at 0, 4 T and 8 T and p = 1, 1, 2,
* so that every code can be read before the next start moves the start word.
Vstart start_source 0 PWL(0 0
+ 6.300000e-08 0 6.305000e-08 {vdd} 6.400000e-08 {vdd} 6.405000e-08 0
+ 6.550977e-08 0 6.555977e-08 {vdd} 6.650977e-08 {vdd} 6.655977e-08 0
+ 6.801953e-08 0 6.806953e-08 {vdd} 6.901953e-08 {vdd} 6.906953e-08 0
+ 7.052930e-08 0 7.057930e-08 {vdd} 7.152930e-08 {vdd} 7.157930e-08 0
+ 7.300000e-08 0 7.305000e-08 {vdd} 7.400000e-08 {vdd} 7.405000e-08 0
+ 7.550977e-08 0 7.555977e-08 {vdd} 7.650977e-08 {vdd} 7.655977e-08 0
+ 7.801953e-08 0 7.806953e-08 {vdd} 7.901953e-08 {vdd} 7.906953e-08 0
+ 8.052930e-08 0 8.057930e-08 {vdd} 8.152930e-08 {vdd} 8.157930e-08 0
+ 8.300000e-08 0 8.305000e-08 {vdd} 8.400000e-08 {vdd} 8.405000e-08 0
+ 8.800977e-08 0 8.805977e-08 {vdd} 8.900977e-08 {vdd} 8.905977e-08 0
+ 9.301953e-08 0 9.306953e-08 {vdd} 9.401953e-08 {vdd} 9.406953e-08 0
+ 9.802930e-08 0 9.807930e-08 {vdd} 9.902930e-08 {vdd} 9.907930e-08 0)
Rstart start_source start_drive 200
Xstart_buffer start_drive 0 0 vdd vdd start sky130_fd_sc_hd__buf_4
Vstop stop_source 0 PWL(0 0
+ 6.320000e-08 0 6.325000e-08 {vdd} 6.420000e-08 {vdd} 6.425000e-08 0
+ 6.570977e-08 0 6.575977e-08 {vdd} 6.670977e-08 {vdd} 6.675977e-08 0
+ 6.821953e-08 0 6.826953e-08 {vdd} 6.921953e-08 {vdd} 6.926953e-08 0
+ 7.072930e-08 0 7.077930e-08 {vdd} 7.172930e-08 {vdd} 7.177930e-08 0
+ 7.430000e-08 0 7.435000e-08 {vdd} 7.530000e-08 {vdd} 7.535000e-08 0
+ 7.680977e-08 0 7.685977e-08 {vdd} 7.780977e-08 {vdd} 7.785977e-08 0
+ 7.931953e-08 0 7.936953e-08 {vdd} 8.031953e-08 {vdd} 8.036953e-08 0
+ 8.182930e-08 0 8.187930e-08 {vdd} 8.282930e-08 {vdd} 8.287930e-08 0
+ 8.540000e-08 0 8.545000e-08 {vdd} 8.640000e-08 {vdd} 8.645000e-08 0
+ 9.040977e-08 0 9.045977e-08 {vdd} 9.140977e-08 {vdd} 9.145977e-08 0
+ 9.541953e-08 0 9.546953e-08 {vdd} 9.641953e-08 {vdd} 9.646953e-08 0
+ 1.004293e-07 0 1.004793e-07 {vdd} 1.014293e-07 {vdd} 1.014793e-07 0)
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
.tran 5p 103n 0 20p

* Power from whole periods: the DLL idle over the four periods before the first start, and the
* twelve conversions over the sixteen periods from it, averaged. The decoder runs in the
* cosimulation and draws nothing from vdd_macro, so its supply current is not counted.
.meas tran charge_idle integ i(vdd_macro) from=53n to=63n
.meas tran charge_converting integ i(vdd_macro) from=63n to=103n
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
