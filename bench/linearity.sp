* Gratingtap DLL in lock: tap crossings for DNL, INL and static phase error
.include lib/linearity_run.spice

* The trim table is not built yet, so the loop runs at the middle code.
.param code=8

* The pump starts about 55 ns in and the pull-in from the lock point takes about 60 cycles. The CI run
* of commit 5231782, whose tt lock point sat at 0.983 V on vctrl, where the loop settles more slowly,
* moved 0.337 ps over its last 20 cycles at 230 ns, so the run stops at 300 ns.
.tran 5p 300n 0 10p
.end
