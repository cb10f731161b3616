* Gratingtap DLL in lock at the middle trim code: tap crossings for INL over mismatch
.include lib/linearity_run.spice
.param code=8

* tt only. Each sample locks at its own vctrl, so its pull-in runs from tens of picoseconds to
* about 150 ps, and near lock the loop takes about 10% of the error a cycle (a 26 ns time
* constant). In the CI run of commit 87105d7, stopped at 270 ns, sample 8 started 148 ps off and
* still moved 0.688 ps over its last 20 cycles (an exponential fitted from 200 ns: 1.47 ps left,
* tau 25 ns), against the 0.2 ps that the settle check allows; by that fit a 340 ns stop leaves it
* about 0.035 ps of drift a 20-cycle window, so the run stops at 340 ns.
.tran 5p 340n 0 10p
.end
