* Gratingtap DLL lock from the maximum-delay end
.param code=8

* ref_clk stopped low and started at 20 ns; enable rises with ref_clk's rising edge at 80 ns.
.param ref_level=0
.param ref_start=20n
* exactly the 60 ns lead of the pin table
.param enable_at={ref_start+60n}
.include lib/dll_start.spice
.ic v(xdll.vctrl)={vdd}

* The loop settles in far fewer than the 300 cycles of the limit, and the lock detector
* fails a run that shows fewer than 20 settled cycles, so the run stops 330 ns after enable.
* A 20 ps step keeps edge times within 2 ps, against a 10 ps lock tolerance.
* trtol 28, four times the default: it moved the lock time by one period and the delay by 0.0006 T
* in lock_min_delay at tt (doc/notes/bench-run-time.md), and takes 45% less time.
.option klu trtol=28
.tran 5p {enable_at+330e-9} 0 20p

.control
save v(enable) v(xdll.tap0) v(xdll.tap16) v(xdll.vctrl) v(xdll.iclamp)
run
wrdata taps.txt v(enable) v(xdll.tap0) v(xdll.tap16)
wrdata state.txt v(xdll.vctrl) v(xdll.iclamp)
.endc
.end
