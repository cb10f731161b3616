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
* line's own first edges settle, so the loop is at its lock point when the pump starts at 55 ns.
* Start and stop: 0.2, 1.3 and 2.4 ns, each at four start phases a quarter bin apart.
* Starts follow 60 ns + group + k (p T + LSB/4), with groups at 0, 4 T and 12 T and p = 1, 2, 2,
* so that every code can be read before the next start moves the start word: a bank's word
* lands up to about 2.1 ns after its edge (ss, 1.62 V, -40 C), and the 1.3 ns group's next start
* then comes 3.7 ns after its stop.
Vstart start_source 0 PWL(0 0
+ 6.000000e-08 0 6.005000e-08 {vdd} 6.100000e-08 {vdd} 6.105000e-08 0
+ 6.250977e-08 0 6.255977e-08 {vdd} 6.350977e-08 {vdd} 6.355977e-08 0
+ 6.501953e-08 0 6.506953e-08 {vdd} 6.601953e-08 {vdd} 6.606953e-08 0
+ 6.752930e-08 0 6.757930e-08 {vdd} 6.852930e-08 {vdd} 6.857930e-08 0
+ 7.000000e-08 0 7.005000e-08 {vdd} 7.100000e-08 {vdd} 7.105000e-08 0
+ 7.500977e-08 0 7.505977e-08 {vdd} 7.600977e-08 {vdd} 7.605977e-08 0
+ 8.001953e-08 0 8.006953e-08 {vdd} 8.101953e-08 {vdd} 8.106953e-08 0
+ 8.502930e-08 0 8.507930e-08 {vdd} 8.602930e-08 {vdd} 8.607930e-08 0
+ 9.000000e-08 0 9.005000e-08 {vdd} 9.100000e-08 {vdd} 9.105000e-08 0
+ 9.500977e-08 0 9.505977e-08 {vdd} 9.600977e-08 {vdd} 9.605977e-08 0
+ 1.000195e-07 0 1.000695e-07 {vdd} 1.010195e-07 {vdd} 1.010695e-07 0
+ 1.050293e-07 0 1.050793e-07 {vdd} 1.060293e-07 {vdd} 1.060793e-07 0)
Rstart start_source start_drive 200
Xstart_buffer start_drive 0 0 vdd vdd start sky130_fd_sc_hd__buf_4
Vstop stop_source 0 PWL(0 0
+ 6.020000e-08 0 6.025000e-08 {vdd} 6.120000e-08 {vdd} 6.125000e-08 0
+ 6.270977e-08 0 6.275977e-08 {vdd} 6.370977e-08 {vdd} 6.375977e-08 0
+ 6.521953e-08 0 6.526953e-08 {vdd} 6.621953e-08 {vdd} 6.626953e-08 0
+ 6.772930e-08 0 6.777930e-08 {vdd} 6.872930e-08 {vdd} 6.877930e-08 0
+ 7.130000e-08 0 7.135000e-08 {vdd} 7.230000e-08 {vdd} 7.235000e-08 0
+ 7.630977e-08 0 7.635977e-08 {vdd} 7.730977e-08 {vdd} 7.735977e-08 0
+ 8.131953e-08 0 8.136953e-08 {vdd} 8.231953e-08 {vdd} 8.236953e-08 0
+ 8.632930e-08 0 8.637930e-08 {vdd} 8.732930e-08 {vdd} 8.737930e-08 0
+ 9.240000e-08 0 9.245000e-08 {vdd} 9.340000e-08 {vdd} 9.345000e-08 0
+ 9.740977e-08 0 9.745977e-08 {vdd} 9.840977e-08 {vdd} 9.845977e-08 0
+ 1.024195e-07 0 1.024695e-07 {vdd} 1.034195e-07 {vdd} 1.034695e-07 0
+ 1.074293e-07 0 1.074793e-07 {vdd} 1.084293e-07 {vdd} 1.084793e-07 0)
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
.tran 5p 111n 0 20p

* Power from whole periods: the DLL idle over the four periods before the first start, and the
* twelve conversions over the twenty periods from it, averaged. The decoder runs in the
* cosimulation and draws nothing from vdd_macro, so its supply current is not counted.
.meas tran charge_idle integ i(vdd_macro) from=50n to=60n
.meas tran charge_converting integ i(vdd_macro) from=60n to=110n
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
