* Loop-filter start for benches that begin in lock
* The lock voltage at each corner, typed in from an open-loop sweep of the line and bias mirror
* over vctrl (0.5 to 1.5 V) at that corner's process, supply and temperature. That sweep ran on
* the line before its sense resistors went in, and without the resistor and capacitor corners,
* so these values are stale. The conversion deck prints the lock error it starts from, and the
* linearity post script fails a run that has not settled.
.param lock_vctrl={process_index == 1 ? 0.49 : process_index == 2 ? 1.29 : 0.95}
