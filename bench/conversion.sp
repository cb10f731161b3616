* Gratingtap whole circuit: twelve conversions from lock, and power
.include ../spice/gt_line.spice
.include ../spice/gt_dll.spice
.include ../spice/gt_bank.spice
.include ../spice/gt_decoder_cosim.spice
.include ../spice/gratingtap.spice
.include lib/lock_point.spice
.include lib/reference.spice

.param code=8
.param enable_at=10.4n


* Macro supply apart from the bench's drivers, so that its power is measured alone
Vdd_macro vdd_macro 0 {vdd}
Vdd vdd 0 {vdd}

* Enable through a kit buffer
Ven enable_source 0 PWL(0 0 {enable_at} 0 '{enable_at}+50p' {vdd})
Ren enable_source enable_drive 200
Xen_buffer enable_drive 0 0 vdd vdd enable sky130_fd_sc_hd__buf_2

* Start and stop: 0.2, 1.3 and 2.4 ns, each at four start phases a quarter bin apart
Vstart start_source 0 PWL(0 0
+ 3.380000e-08 0 3.385000e-08 {vdd} 3.480000e-08 {vdd} 3.485000e-08 0
+ 3.755977e-08 0 3.760977e-08 {vdd} 3.855977e-08 {vdd} 3.860977e-08 0
+ 4.131953e-08 0 4.136953e-08 {vdd} 4.231953e-08 {vdd} 4.236953e-08 0
+ 4.507930e-08 0 4.512930e-08 {vdd} 4.607930e-08 {vdd} 4.612930e-08 0
+ 4.880000e-08 0 4.885000e-08 {vdd} 4.980000e-08 {vdd} 4.985000e-08 0
+ 5.255977e-08 0 5.260977e-08 {vdd} 5.355977e-08 {vdd} 5.360977e-08 0
+ 5.631953e-08 0 5.636953e-08 {vdd} 5.731953e-08 {vdd} 5.736953e-08 0
+ 6.007930e-08 0 6.012930e-08 {vdd} 6.107930e-08 {vdd} 6.112930e-08 0
+ 6.380000e-08 0 6.385000e-08 {vdd} 6.480000e-08 {vdd} 6.485000e-08 0
+ 6.755977e-08 0 6.760977e-08 {vdd} 6.855977e-08 {vdd} 6.860977e-08 0
+ 7.131953e-08 0 7.136953e-08 {vdd} 7.231953e-08 {vdd} 7.236953e-08 0
+ 7.507930e-08 0 7.512930e-08 {vdd} 7.607930e-08 {vdd} 7.612930e-08 0)
Rstart start_source start_drive 200
Xstart_buffer start_drive 0 0 vdd vdd start sky130_fd_sc_hd__buf_4
Vstop stop_source 0 PWL(0 0
+ 3.400000e-08 0 3.405000e-08 {vdd} 3.500000e-08 {vdd} 3.505000e-08 0
+ 3.775977e-08 0 3.780977e-08 {vdd} 3.875977e-08 {vdd} 3.880977e-08 0
+ 4.151953e-08 0 4.156953e-08 {vdd} 4.251953e-08 {vdd} 4.256953e-08 0
+ 4.527930e-08 0 4.532930e-08 {vdd} 4.627930e-08 {vdd} 4.632930e-08 0
+ 5.010000e-08 0 5.015000e-08 {vdd} 5.110000e-08 {vdd} 5.115000e-08 0
+ 5.385977e-08 0 5.390977e-08 {vdd} 5.485977e-08 {vdd} 5.490977e-08 0
+ 5.761953e-08 0 5.766953e-08 {vdd} 5.861953e-08 {vdd} 5.866953e-08 0
+ 6.137930e-08 0 6.142930e-08 {vdd} 6.237930e-08 {vdd} 6.242930e-08 0
+ 6.620000e-08 0 6.625000e-08 {vdd} 6.720000e-08 {vdd} 6.725000e-08 0
+ 6.995977e-08 0 7.000977e-08 {vdd} 7.095977e-08 {vdd} 7.100977e-08 0
+ 7.371953e-08 0 7.376953e-08 {vdd} 7.471953e-08 {vdd} 7.476953e-08 0
+ 7.747930e-08 0 7.752930e-08 {vdd} 7.847930e-08 {vdd} 7.852930e-08 0)
Rstop stop_source stop_drive 200
Xstop_buffer stop_drive 0 0 vdd vdd stop sky130_fd_sc_hd__buf_4

* Readout reset released before the first start
Vrst rst_source 0 PWL(0 0 10n 0 10.05n {vdd})
Rrst rst_source rst_drive 200
Xrst_buffer rst_drive 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

* Trim code on pins
Vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
Vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vtrim3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}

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
* The reading error is judged in whole bins, so a 20 ps step is fine enough.
.option klu
.tran 5p 8.7204e-08 0 20p

* Power: the DLL alone over the last 8 ns, and one 2.4 ns conversion slot less that
.meas tran charge_idle integ i(vdd_macro) from=7.9204e-08 to=8.7204e-08
.meas tran charge_slot integ i(vdd_macro) from=6.3625e-08 to=6.7375e-08
.meas tran power_idle_mw param='-charge_idle*vdd/8e-9*1e3'
.meas tran energy_conversion_pj param='(-charge_slot*vdd - power_idle_mw*1e-3*3.75e-09)*1e12'
.meas tran power_mw param='power_idle_mw + energy_conversion_pj*1e-12*10e6*1e3'

.control
save v(start) v(stop) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(error) v(xtdc.xdll.tap0) v(xtdc.xdll.tap16) i(vdd_macro)
run
wrdata conversions.txt v(start) v(stop) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(error) v(xtdc.xdll.tap0) v(xtdc.xdll.tap16)
* Without quit this deck ran its transient a second time after the control block.
quit
.endc
.end
