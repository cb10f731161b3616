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
