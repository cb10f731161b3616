* Gratingtap DLL loop gain from reference phase steps of either sign
.include lib/dll_bench.spice
.include lib/lock_point.spice
.param code=8
.param enable_at=5.4n
.param lsb=39.0625p

* Two copies of the reference, one a bin later, and an ideal selection between them at the
* sources: the select moves while both copies are low, so there is no runt, and ref_clk comes
* through one kit buffer as in lib/reference.spice, with the same duty cycle. A kit mux and a
* second buffer in this path stretched ref_clk's high time to 1.61 ns at ss_cold (1.32 ns here), which moved
* the lock point by about 11 ps (doc/notes/loop-ringing.md).
Vref_early early_source 0 PULSE(0 {vdd} 1n 50p 50p 1.2n 2.5n)
Vref_late late_source 0 PULSE(0 {vdd} '1n+lsb' 50p 50p 1.2n 2.5n)
* The pump starts about 55 ns in, after its 16 idle periods, and the loop takes about 20 more
* to settle from the lock point, so the first step comes at 118 ns.
Vselect select 0 PWL(0 0 117.9n 0 117.95n 1 167.9n 1 167.95n 0)
Bref ref_source 0 V = v(select) > 0.5 ? v(late_source) : v(early_source)
Rref ref_source ref_drive 200
Xref_buffer ref_drive 0 0 vdd vdd ref_clk sky130_fd_sc_hd__buf_4

.ic v(xdll.vctrl)={lock_vctrl}
* The loop starts in lock: the clamp reference from its running state (na on its ramp between
* packets and nc at ng, as bench/lib/lock_point.py explains) and its clock-stopped detector cleared.
.ic v(xdll.xclamp.na)={clamp_na} v(xdll.xclamp.nb)={clamp_nb} v(xdll.xclamp.ng)={clamp_ng} v(xdll.xclamp.nc)={clamp_ng}
+ v(xdll.xclamp.idle)=0
.option klu
.tran 5p 218n 0 10p

.control
save v(enable) v(ref_clk) v(xdll.tap0) v(xdll.tap16)
run
wrdata taps.txt v(enable) v(ref_clk) v(xdll.tap0) v(xdll.tap16)
.endc
.end
