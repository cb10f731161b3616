* Gratingtap DLL in lock at the middle trim code: tap crossings for INL over mismatch
.include lib/linearity_run.spice
.param code=8

* tt only: the pull-in from 25 mV at a loop gain near 0.2 and 20 settled cycles end by about 165 ns.
.tran 5p 180n 0 10p
.end
