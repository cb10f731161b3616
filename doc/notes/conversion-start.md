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
