* Gratingtap DLL loop gain from reference phase steps of either sign
.include lib/dll_bench.spice
.include lib/lock_point.spice
.param code=8
.param enable_at=5.4n
.param lsb=39.0625p

* Two copies of the reference, one a bin later, and a kit mux between them.
* The select moves while both copies are low, so the output has no runt.
Vref_early early_source 0 PULSE(0 {vdd} 1n 50p 50p 1.2n 2.5n)
Vref_late late_source 0 PULSE(0 {vdd} '1n+lsb' 50p 50p 1.2n 2.5n)
Rref_early early_source early_drive 200
Rref_late late_source late_drive 200
Xearly_buffer early_drive 0 0 vdd vdd early sky130_fd_sc_hd__buf_4
Xlate_buffer late_drive 0 0 vdd vdd late sky130_fd_sc_hd__buf_4
* The pump starts about 55 ns in, after its 16 idle periods, and the loop takes about 20 more
* to settle from the lock point, so the first step comes at 118 ns.
Vselect select_source 0 PWL(0 0 117.9n 0 117.95n {vdd} 167.9n {vdd} 167.95n 0)
Rselect select_source select_drive 200
Xselect_buffer select_drive 0 0 vdd vdd select sky130_fd_sc_hd__buf_2
Xref_mux early late select 0 0 vdd vdd ref_mux sky130_fd_sc_hd__mux2_1
Xref_buffer ref_mux 0 0 vdd vdd ref_clk sky130_fd_sc_hd__buf_4

.ic v(xdll.vctrl)={lock_vctrl}
* The clamp reference starts settled from .ic, which stands in for the 60 ns of ref_clk before enable.
.ic v(xdll.xclamp.na)={clamp_na} v(xdll.xclamp.nb)={clamp_nb} v(xdll.xclamp.ng)={clamp_ng}
.option klu
.tran 5p 218n 0 10p

.control
save v(enable) v(ref_clk) v(xdll.tap0) v(xdll.tap16)
run
wrdata taps.txt v(enable) v(ref_clk) v(xdll.tap0) v(xdll.tap16)
.endc
.end
