* Gratingtap DLL in lock: tap crossings for DNL, INL and static phase error
.include lib/linearity_run.spice

* The trim table is not built yet, so the loop runs at the middle code.
.param code=8

* The pump starts about 55 ns in; at ss_cold the loop gain near lock is about 0.12, so the pull-in
* from 25 mV and 20 settled cycles take until about 215 ns, and 35 ns more are kept for margin.
.tran 5p 250n 0 10p
.end
