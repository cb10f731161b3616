* Gratingtap whole circuit: twelve conversions from lock, and power
.include ../spice/gt_line.spice
.include ../spice/gt_dll.spice
.include ../spice/gt_bank.spice
.include ../spice/gt_decoder_cosim.spice
.include ../spice/gratingtap.spice
.include lib/lock_point.spice
.include lib/reference.spice

.param code=8
.param enable_at=12.9n


* Macro supply apart from the bench's drivers, so that its power is measured alone
Vdd_macro vdd_macro 0 {vdd}
Vdd vdd 0 {vdd}

* Enable through a kit buffer
Ven enable_source 0 PWL(0 0 {enable_at} 0 '{enable_at}+50p' {vdd})
Ren enable_source enable_drive 200
Xen_buffer enable_drive 0 0 vdd vdd enable sky130_fd_sc_hd__buf_2

* Start and stop: 0.2, 1.3 and 2.4 ns, each at four start phases a quarter bin apart
Vstart start_source 0 PWL(0 0
+ 4.630000e-08 0 4.635000e-08 {vdd} 4.730000e-08 {vdd} 4.735000e-08 0
+ 5.005977e-08 0 5.010977e-08 {vdd} 5.105977e-08 {vdd} 5.110977e-08 0
+ 5.381953e-08 0 5.386953e-08 {vdd} 5.481953e-08 {vdd} 5.486953e-08 0
+ 5.757930e-08 0 5.762930e-08 {vdd} 5.857930e-08 {vdd} 5.862930e-08 0
+ 6.130000e-08 0 6.135000e-08 {vdd} 6.230000e-08 {vdd} 6.235000e-08 0
+ 6.505977e-08 0 6.510977e-08 {vdd} 6.605977e-08 {vdd} 6.610977e-08 0
+ 6.881953e-08 0 6.886953e-08 {vdd} 6.981953e-08 {vdd} 6.986953e-08 0
+ 7.257930e-08 0 7.262930e-08 {vdd} 7.357930e-08 {vdd} 7.362930e-08 0
+ 7.630000e-08 0 7.635000e-08 {vdd} 7.730000e-08 {vdd} 7.735000e-08 0
+ 8.005977e-08 0 8.010977e-08 {vdd} 8.105977e-08 {vdd} 8.110977e-08 0
+ 8.381953e-08 0 8.386953e-08 {vdd} 8.481953e-08 {vdd} 8.486953e-08 0
+ 8.757930e-08 0 8.762930e-08 {vdd} 8.857930e-08 {vdd} 8.862930e-08 0)
Rstart start_source start_drive 200
Xstart_buffer start_drive 0 0 vdd vdd start sky130_fd_sc_hd__buf_4
Vstop stop_source 0 PWL(0 0
+ 4.650000e-08 0 4.655000e-08 {vdd} 4.750000e-08 {vdd} 4.755000e-08 0
+ 5.025977e-08 0 5.030977e-08 {vdd} 5.125977e-08 {vdd} 5.130977e-08 0
+ 5.401953e-08 0 5.406953e-08 {vdd} 5.501953e-08 {vdd} 5.506953e-08 0
+ 5.777930e-08 0 5.782930e-08 {vdd} 5.877930e-08 {vdd} 5.882930e-08 0
+ 6.260000e-08 0 6.265000e-08 {vdd} 6.360000e-08 {vdd} 6.365000e-08 0
+ 6.635977e-08 0 6.640977e-08 {vdd} 6.735977e-08 {vdd} 6.740977e-08 0
+ 7.011953e-08 0 7.016953e-08 {vdd} 7.111953e-08 {vdd} 7.116953e-08 0
+ 7.387930e-08 0 7.392930e-08 {vdd} 7.487930e-08 {vdd} 7.492930e-08 0
+ 7.870000e-08 0 7.875000e-08 {vdd} 7.970000e-08 {vdd} 7.975000e-08 0
+ 8.245977e-08 0 8.250977e-08 {vdd} 8.345977e-08 {vdd} 8.350977e-08 0
+ 8.621953e-08 0 8.626953e-08 {vdd} 8.721953e-08 {vdd} 8.726953e-08 0
+ 8.997930e-08 0 9.002930e-08 {vdd} 9.097930e-08 {vdd} 9.102930e-08 0)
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
.tran 5p 9.9704e-08 0 5p

* Power: the DLL alone over the last 8 ns, and one 2.4 ns conversion slot less that
.meas tran charge_idle integ i(vdd_macro) from=9.1704e-08 to=9.9704e-08
.meas tran charge_slot integ i(vdd_macro) from=7.6125e-08 to=7.9875e-08
.meas tran power_idle_mw param='-charge_idle*vdd/8e-9*1e3'
.meas tran energy_conversion_pj param='(-charge_slot*vdd - power_idle_mw*1e-3*3.75e-09)*1e12'
.meas tran power_mw param='power_idle_mw + energy_conversion_pj*1e-12*10e6*1e3'

.control
save v(start) v(stop) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(error) v(xtdc.xdll.tap0) v(xtdc.xdll.tap16) i(vdd_macro)
run
wrdata conversions.txt v(start) v(stop) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(error) v(xtdc.xdll.tap0) v(xtdc.xdll.tap16)
.endc
.end
