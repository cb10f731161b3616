# Bench run time

## What failed

The first DLL benches ran the line, the loop and the 128 bank loads at a 5 ps maximum step.
A scratch run of the DLL at tt (about 1,000 transistors) took 299 s for 45 ns, about 32 ms a
time point, so a lock bench of 0.85 us after enable would have needed well over an hour, and
the whole CI run more than the 120 minutes it is given.

## Cause

Every time point evaluates each BSIM4 device, and the 5 ps cap sets the number of points
while the line is running. The relative tolerance made no difference: the same scratch run
at reltol 1e-3 took 284 s.

## Fix

The DLL and conversion decks use KLU (233 s in place of 299 s for the same 45 ns), and the
maximum step follows what each figure needs: 20 ps where a whole bin or a 10 ps lock
tolerance is judged (lock benches, conversion), 10 ps for the loop step and the crossings of
the linearity runs. The 20 ps step moved tap-16 delays by 2 to 3 ps against 5 ps in the same
scratch run. The lock benches stop 330 ns after enable: the lock detector fails a run that
does not end in 20 settled cycles, so a slower lock shows as a miss and not as a pass. Benches
that begin in lock start the loop filter at a lock voltage typed in for each corner
(bench/lib/lock_point.spice). The conversion deck prints the lock error it starts from (137 ps
at tt in the CI run of commit 390af1c, so the typed-in values are stale), and the linearity
post script fails a run that has not settled.

## Conversion deck ran twice

In the CI run of commit 390af1c each conversion deck ran its transient a second time after its
control block, about 50 minutes more, and the second run raised a cosimulation warning
(mismatched input counts, 128/0) that made signoff void the conversion and power rows. The
other decks, which have no .meas cards, ran once. The conversion deck now ends its control
block with quit; a small cosimulation deck with quit ran once and exited 0. The conversion
deck itself has not been rerun since.

## Scratch runs outside signoff

Plain ngspice runs of the banks spent minutes before the first time point (210 s for 128
flops) until `set ng_nomodcheck` was put in their .spiceinit, as signoff's own start-up file
has it (28 s).

## Tolerances against run time

A scratch copy of the linearity deck, 100 ns at tt (`signoff sim`, tree of commit 7c6be2b, one
ngspice thread a run, three runs side by side), took 260 s at the header's reltol 1e-4 and a
10 ps maximum step, 241 s with reltol 1e-3 in the deck, and 212 s with a 20 ps step. The time
goes into the time points that the line's edges need, not into the tolerance, so 7% and 18% are
all that these two give. The figures of the three runs were not compared, and no bench takes
either setting.
