* Loop-filter start for benches that begin in lock
* The lock voltage at each corner, from an open-loop sweep of the line and bias mirror over
* vctrl (0.5 to 1.5 V) at that corner's process, supply and temperature, typed in. The deck
* still checks the lock it starts from, so a stale value shows as a lock error.
.param lock_vctrl={process_index == 1 ? 0.49 : process_index == 2 ? 1.29 : 0.95}
