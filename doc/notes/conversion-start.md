# Conversion bench start

The conversion deck starts the loop filter and the clamp reference at the lock state from
bench/lib/lock_point.spice and raises enable at 5.4 ns. The line starts at 16 ns, and the pump
moves no charge for the line's first 16 periods (retime-sequence.md), so the loop takes up its
work at about 55 ns from the lock state with the line's own start-up already over. The first
start comes at 72.5 ns, 23 periods after the line starts and seven after the pump starts, and the
run ends at 123.5 ns. Idle power is taken over 62.5 to 72.5 ns and the twelve conversions over 72.5
to 122.5 ns. Each code is read 2.6 ns after its stop, or 50 ps before the next start if that comes
first; a bank's word lands about 1.1 ns after its clock pin at ss, 1.62 V, -40 C. The 2.6 ns and the
two periods between the 1.3 ns group's starts were made for the pulsed bank clock, which is not
kept (power.md).

With the kit cells extracted and the first start at 60 ns, ss_cold was refused at 11.18 ps from
lock (`signoff sim` of conversion at ss_cold, tree of commit d0669cc): the line stood 25 ps from
lock at 24 ns, relaxed to 11.5 ps by the end of the idle periods at 55 ns with vctrl held, and came
within 2.3 ps by 69.4 ns once the pump ran. The starts moved 12.5 ns later. Why the line's delay in
this bench relaxes from its lock point while vctrl is held, when lock_min_delay's does not, is not
found yet.

`signoff sim signoff/gratingtap.toml conversion --corner tt -j 1` (schematic, code 8) on the
doubled filter with the faster bias diodes and the idle count, before the tap string and the cn
mirror changed (loop-ringing.md), read a lock error of 4.97 ps over the four cycles before the
first start, a reading error of 0.561 LSB and 7.91 mW. The run took 40 CPU minutes. In the CI run
of commit af5c8a7 (schematic, code 8), on the design as it stands, the first start came -4.1 ps
from lock at tt and -2.0 ps at ff_hot, with reading errors of 0.561 and 0.879 LSB, and tt drew
8.83 mW.

At ss_cold that run refused its first start at -10.79 ps, past the 10 ps within which conversion.py
takes the loop as locked. The cause is the loop's own lock point at code 8: linearity settles 10.83
ps short of T there in the same run. In the CI run of commit 8572d95 the same corner started at
-5.2 ps and read 0.447 LSB only because the benches' start of the clamp reference was still moving
the line through the idle periods, so it stood 5.6 ps nearer T than its lock point
(retime-sequence.md); with that start mended, the line reaches its lock point before the pump
starts. The fix is a trim code that brings ss_cold's lock point within the static phase error's 10
ps, which comes with the trim table; until then conversion at ss_cold stands in signoff/pending.
The 10 ps check stays as it is.

## Earlier starts

- First start at 28 ns (CI run of commit 4b8b03d): refused at every corner, 10 to 24 ps from lock.
  The line's first edges from rest run up to 100 ps early and kick its bias, and the loop was
  still on its way back.
- First start at 63 ns (CI run of commit d3fc8b7): refused at every corner, 11 to 21 ps from lock.
  With vctrl held by a large capacitor, tap 16 came 65, 50 and 13 ps early on the first three
  edges at tt and settled after about seven periods; the loop integrated those edges, went to
  +21 ps about seven cycles after the line started, then to -11 ps.
- First start at 88 ns (CI run of commit b473ceb): met at tt (5.8 ps from lock, 0.441 LSB) and
  ff_hot, refused at ss_cold. It cost 178 CPU minutes for three runs. The idle count replaced it.

In the CI run of commit 9e5420c (the 6x line, code 8) conversion started -2.6 ps from lock at tt,
-5.8 ps at ss_cold and +0.5 ps at ff_hot, so ss_cold is now inside the 10 ps window and read within
0.719 LSB.
