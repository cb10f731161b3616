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

* The line starts at 16 ns and the pump moves no charge for its first 16 periods, while the
* line's own first edges settle. With the kit cells extracted the line at ss_cold still stood 11 ps
* from lock at 60 ns, so the pump gets seven periods from 55 ns before the first start at 72.5 ns.
* Start and stop: 0.2, 1.3 and 2.4 ns, each at four start phases a quarter bin apart.
* Starts follow 72.5 ns + group + k (p T + LSB/4), with groups at 0, 4 T and 12 T and p = 1, 2, 2,
* so that every code can be read 2.6 ns after its stop, or just before the next start moves the
* start word.
Vstart start_source 0 PWL(0 0
+ 7.250000e-08 0 7.255000e-08 {vdd} 7.350000e-08 {vdd} 7.355000e-08 0
+ 7.500977e-08 0 7.505977e-08 {vdd} 7.600977e-08 {vdd} 7.605977e-08 0
+ 7.751953e-08 0 7.756953e-08 {vdd} 7.851953e-08 {vdd} 7.856953e-08 0
+ 8.002930e-08 0 8.007930e-08 {vdd} 8.102930e-08 {vdd} 8.107930e-08 0
+ 8.250000e-08 0 8.255000e-08 {vdd} 8.350000e-08 {vdd} 8.355000e-08 0
+ 8.750977e-08 0 8.755977e-08 {vdd} 8.850977e-08 {vdd} 8.855977e-08 0
+ 9.251953e-08 0 9.256953e-08 {vdd} 9.351953e-08 {vdd} 9.356953e-08 0
+ 9.752930e-08 0 9.757930e-08 {vdd} 9.852930e-08 {vdd} 9.857930e-08 0
+ 1.025000e-07 0 1.025500e-07 {vdd} 1.035000e-07 {vdd} 1.035500e-07 0
+ 1.075098e-07 0 1.075598e-07 {vdd} 1.085098e-07 {vdd} 1.085598e-07 0
+ 1.125195e-07 0 1.125695e-07 {vdd} 1.135195e-07 {vdd} 1.135695e-07 0
+ 1.175293e-07 0 1.175793e-07 {vdd} 1.185293e-07 {vdd} 1.185793e-07 0)
Rstart start_source start_drive 200
Xstart_buffer start_drive 0 0 vdd vdd start sky130_fd_sc_hd__buf_4
Vstop stop_source 0 PWL(0 0
+ 7.270000e-08 0 7.275000e-08 {vdd} 7.370000e-08 {vdd} 7.375000e-08 0
+ 7.520977e-08 0 7.525977e-08 {vdd} 7.620977e-08 {vdd} 7.625977e-08 0
+ 7.771953e-08 0 7.776953e-08 {vdd} 7.871953e-08 {vdd} 7.876953e-08 0
+ 8.022930e-08 0 8.027930e-08 {vdd} 8.122930e-08 {vdd} 8.127930e-08 0
+ 8.380000e-08 0 8.385000e-08 {vdd} 8.480000e-08 {vdd} 8.485000e-08 0
+ 8.880977e-08 0 8.885977e-08 {vdd} 8.980977e-08 {vdd} 8.985977e-08 0
+ 9.381953e-08 0 9.386953e-08 {vdd} 9.481953e-08 {vdd} 9.486953e-08 0
+ 9.882930e-08 0 9.887930e-08 {vdd} 9.982930e-08 {vdd} 9.987930e-08 0
+ 1.049000e-07 0 1.049500e-07 {vdd} 1.059000e-07 {vdd} 1.059500e-07 0
+ 1.099098e-07 0 1.099598e-07 {vdd} 1.109098e-07 {vdd} 1.109598e-07 0
+ 1.149195e-07 0 1.149695e-07 {vdd} 1.159195e-07 {vdd} 1.159695e-07 0
+ 1.199293e-07 0 1.199793e-07 {vdd} 1.209293e-07 {vdd} 1.209793e-07 0)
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
* The loop starts in lock: the clamp reference from its running state (na on its ramp between
* packets and nc at ng, as bench/lib/lock_point.py explains) and its clock-stopped detector cleared.
.ic v(xtdc.xdll.xclamp.na)={clamp_na} v(xtdc.xdll.xclamp.nb)={clamp_nb} v(xtdc.xdll.xclamp.ng)={clamp_ng} v(xtdc.xdll.xclamp.nc)={clamp_ng}
+ v(xtdc.xdll.xclamp.idle)=0
* The reading error is judged in whole bins, so a 20 ps step is fine enough.
.option klu
.tran 5p 123.5n 0 20p

* Power from whole periods: the DLL idle over the four periods before the first start, and the
* twelve conversions over the twenty periods from it, averaged. The decoder runs in the
* cosimulation and draws nothing from vdd_macro, so its supply current is not counted.
.meas tran charge_idle integ i(vdd_macro) from=62.5n to=72.5n
.meas tran charge_converting integ i(vdd_macro) from=72.5n to=122.5n
.meas tran power_idle_mw param='-charge_idle*vdd/10e-9*1e3'
.meas tran energy_conversion_pj param='(-charge_converting*vdd - power_idle_mw*1e-3*50e-9)/12*1e12'
.meas tran power_mw param='power_idle_mw + energy_conversion_pj*1e-12*10e6*1e3'

.control
save v(start) v(stop) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(error) v(xtdc.xdll.tap0) v(xtdc.xdll.tap16) i(vdd_macro)
run
wrdata conversions.txt v(start) v(stop) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(error) v(xtdc.xdll.tap0) v(xtdc.xdll.tap16)
* Without quit this deck ran its transient a second time after the control block.
quit
.endc
.end
