* Gratingtap DLL lock from the maximum-delay end
.include lib/dll_bench.spice
.include lib/reference.spice
.param code=8
.param enable_at=19.75n

* Enable rises with ref_clk's falling edge, the worst phase for the retiming flop.
.ic v(xdll.vctrl)={vdd}
.tran 5p '{enable_at}+850n' 0 5p

.control
save v(enable) v(xdll.tap0) v(xdll.tap16)
run
wrdata taps.txt v(enable) v(xdll.tap0) v(xdll.tap16)
.endc
.end
