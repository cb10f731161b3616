* Gratingtap DLL lock from the minimum-delay end
.include lib/dll_bench.spice
.include lib/reference.spice
.param code=8
.param enable_at=20.4n

* Enable rises in the middle of ref_clk's low phase.
.ic v(xdll.vctrl)=0
.tran 5p '{enable_at}+850n' 0 5p

.control
save v(enable) v(xdll.tap0) v(xdll.tap16)
run
wrdata taps.txt v(enable) v(xdll.tap0) v(xdll.tap16)
.endc
.end
