# Conversion bench start

The conversion deck starts the loop filter and the clamp reference at the lock state from
bench/lib/lock_point.spice and raises enable at 5.4 ns, so the line runs from about 16 ns and
the first start comes at 28 ns. In the CI run of commit 4b8b03d the post script refused every
corner. At tt t16 - t0 - T was -10.07 ps over the four cycles before the first start, where
the lock run settles at +26 ps from the same vctrl. ss_cold and ff_hot read 23.5 ps.

The line's bias moves when the line starts switching. A probe run at tt that started the DLL
from the lock run's vctrl showed tap 16 about 100 ps early in the first cycles after enable and
late tens of cycles later, so five cycles after the line starts the loop is still on its way
back and the lock state alone does not make a locked start. A longer pre-roll (tens of cycles
at the loop's present gain) or a lock state that includes the line's own slow nodes is needed.
Neither is done yet, so conversion_typical, conversion and power stay in signoff/pending.

## Fix

Probe runs of the lock deck at tt, started at the lock vctrl of the smaller up inverter (1.0609 V),
show where the error comes from. With vctrl held by a large capacitor in place of the filter, the
first edges through the line at rest reach tap 16 65, 50 and 13 ps early, and the line's own delay
reaches its settled value about seven cycles after it starts. With the loop closed these early edges
push vctrl up by 8 mV, tap 16 then runs up to 29 ps late, and the loop brings it back within 5 ps
about sixteen cycles after the line starts.

The conversion deck now keeps the same start and the same twelve conversions, but its first start
comes at 63 ns instead of 28 ns (nineteen periods after the line starts), and the run ends at
103 ns. The power windows move with it (53 to 63 ns idle, 63 to 103 ns converting).

`signoff sim signoff/gratingtap.toml conversion --corner tt -j 1`, schematic, code 8, with the
tt lock point of that lock run, read a lock error of -0.92 ps at the first start, a reading error
of 0.440 LSB and 6.40 mW. The run took 37 minutes against 22 to 27 before.

## The start moved again with the present loop

With the new switch pairs, the faster replica buffer and the steering-pair bias, the full run of
commit d3fc8b7 refused the conversion run at every corner with the first start at 63 ns: the lock
error read -11.02 ps at tt, -21.10 ps at ss_cold and -15.29 ps at ff_hot. Tap 16's error in the tt
run (from the run's own tap 0 and tap 16 crossings) went from -92 ps on the first edge to +21 ps
about seven cycles after the line started, then down to -11 ps at 59 ns and back to -2 ps at
99 ns. The loop now overshoots after the line's first edges instead of settling from one side.
The first start now comes at 88 ns, where the four edges before it read -6.4 to -4.2 ps in that
run, and the run ends at 128 ns, with the power windows at 78 to 88 ns and 88 to 128 ns. Why the
loop overshoots has not been analysed yet. ss_cold, which locks 9.2 ps short of T in
lock_min_delay, is not expected to start within 10 ps at 88 ns either.
