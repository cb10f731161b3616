* Loop-filter start for benches that begin in lock
* These are the lock voltages of the lock benches at each process, 1.8 V and 27 C, typed in.
* The deck still checks the lock it starts from, so a stale value shows as a lock error.
.param lock_vctrl={process_index == 1 ? 0.9 : process_index == 2 ? 0.9 : 0.9}
