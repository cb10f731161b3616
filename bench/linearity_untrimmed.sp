* Gratingtap DLL in lock at the middle trim code: tap crossings for INL over mismatch
.include lib/linearity_run.spice
.param code=8

* tt only. Each sample locks at its own vctrl, so its pull-in runs from 44 to 175 ps, and near
* lock the loop takes about 10% of the error a cycle. At a stop of 280 ns every sample passed the
* settle check, the slowest moving 0.194 ps of the 0.2 allowed over its last 20 cycles
* (doc/notes/loop-ringing.md); 300 ns takes eight more cycles, about 0.08 ps for that sample.
.tran 5p 300n 0 10p
.end
