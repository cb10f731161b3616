# DLL small-error gain

## What failed

In the CI run the locked loop hardly answers a small phase error. loop_step at tt printed a
loop gain of 0.25 after a late step of 1 LSB but -0.05 after an early one, with a first
correction of 0.48 ps where a gain of 0.25 gives about 10 ps. At ss_cold and ff_hot the
recovery stood above 0.4 ps for only one or two cycles, so no gain could be fitted. The
linearity runs did not settle: t16 - t0 still moved 0.38 ps (tt) and 0.82 ps (ss_cold) over
their last 20 cycles, against 0.2 ps. lock_min_delay ended at 0.894 T at ff_hot and 1.069 T at
ss_cold, far from lock, with the detector seeing no further movement.

## Cause

cp_trim prints min_pulse_ps = 1000 at every corner and temperature: no phase lead from 2.5 to
40 ps delivers half of its share of charge. While a side of the pump is steered away its tail
node sits hundreds of millivolts from vctrl (0.66 V against 0.97 V on the up side at ff_hot),
and a short pulse is spent recharging it. Near lock the pump then has a dead zone tens of
picoseconds wide, and the loop stops wherever it enters it.

## Fix

The idle legs now steer into vrep, which a replica buffer holds at vctrl, and the phase
detector drives both switch pairs to the rails at zero lead (charge-pump.md). cp_trim moves
1.3 to 1.8 times the ideal charge for leads from 1 to 10 ps at every corner, so the pump has no
dead zone. The DLL benches have not been rerun with the new pump.
