* Gratingtap DLL in lock at the middle trim code: tap crossings for INL over mismatch
.include lib/linearity_run.spice
.param code=8

* tt only. Each sample locks at its own vctrl, so its pull-in runs from 41 to 159 ps, and near
* lock the loop takes about 10% of the error a cycle. The 300 ns waves of the CI run of commit
* bb52895, cut at 270 ns, passed the settle check in every sample (the slowest moving 0.081 ps of
* the 0.2 allowed over its last 20 cycles) and read each peak INL within 0.0002 LSB; cut at
* 250 ns the slowest moved 0.171 ps, too close, so the run stops at 270 ns.
.tran 5p 270n 0 10p
.end
