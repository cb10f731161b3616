* Gratingtap DLL lock from the maximum-delay end
.include lib/dll_bench.spice
.include lib/reference.spice
.include lib/lock_point.spice
.param code=8
.param enable_at=9.75n

* Enable rises with ref_clk's falling edge, the worst phase for the retiming flop.
.ic v(xdll.vctrl)={vdd}
* The clamp reference starts settled from .ic, which stands in for the 60 ns of ref_clk before enable:
* na on its ramp between packets and nc at ng, as bench/lib/lock_point.py explains.
.ic v(xdll.xclamp.na)={clamp_na} v(xdll.xclamp.nb)={clamp_nb} v(xdll.xclamp.ng)={clamp_ng} v(xdll.xclamp.nc)={clamp_ng}
* The loop settles in far fewer than the 300 cycles of the limit, and the lock detector
* fails a run that shows fewer than 20 settled cycles, so the run stops 330 ns after enable.
* A 20 ps step keeps edge times within 2 ps, against a 10 ps lock tolerance.
.option klu
.tran 5p {enable_at+330e-9} 0 20p

.control
save v(enable) v(xdll.tap0) v(xdll.tap16) v(xdll.vctrl) v(xdll.xclamp.na) v(xdll.xclamp.nb) v(xdll.xclamp.ng)
run
wrdata taps.txt v(enable) v(xdll.tap0) v(xdll.tap16)
wrdata state.txt v(xdll.vctrl) v(xdll.xclamp.na) v(xdll.xclamp.nb) v(xdll.xclamp.ng)
.endc
.end
