* Loop state in lock at code 8, for benches that begin in lock
* Starting values only, to be replaced by make lock-point (bench/lib/lock_point.py) from lock runs.
.param lock_vctrl={process_index == 1 ? 0.8 : process_index == 2 ? 0.8 : 0.8}
.param clamp_na={process_index == 1 ? 0.78 : process_index == 2 ? 0.705 : 0.75}
.param clamp_nb={process_index == 1 ? 1.445 : process_index == 2 ? 1.27 : 1.36}
.param clamp_ng={process_index == 1 ? vdd-0.705 : process_index == 2 ? vdd-0.51 : vdd-0.61}
