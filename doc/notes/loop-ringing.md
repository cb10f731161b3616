# Loop overshoot after acquisition and after the line's start

## What failed

The present loop overshoots. In the tt run of `make lock-point` (`signoff sim
signoff/gratingtap.toml lock_min_delay -j 3`, schematic, code 8, on commit 854c39f) tap 16's error crossed zero at 117 ns after about 20 cycles of pull-in, went on
to +28 ps at 129 ns, came back through zero at 160 ns, reached -4.1 ps at 177 ns and settled at
-2.0 ps. The conversion run at tt in the full run of commit d3fc8b7 showed the same ringing after
the line's first edges (+21 ps, then -11 ps, about 60 ns apart), and the linearity runs at tt and
ff_hot did not settle within 0.2 ps in their last 20 cycles. A first-order sampled loop with the
beta that loop_step reads (0.46 at tt) does not ring like this. Its error would fall by about half
each cycle.

## Cause

The bias path from vctrl to the element's gates has poles near the loop's crossover. An ac run of
the built gt_bias with the whole gt_line at rest as its load (scratch deck, tt, 27 C, vctrl
0.885 V, a 19 uA unit current in place of gt_clamp_ref, the pump's diode on ibias) gives:

| Gate | -3 dB from vctrl | Phase lag at 20 MHz |
|---|---|---|
| vbn | 42 MHz | 25 deg |
| vbp | 16 MHz | 57 deg |

vbp goes through two mirrors (the steering pairs into the lvt diode MVD, then MVP into the vbp
diode), and its diode drives the gates of all 19 elements' pmos starving devices, so it is the
slower of the two. With beta of 0.3 to 0.6 a cycle the loop crosses over at roughly 20 to 40 MHz,
and 57 deg of lag there leaves a phase margin of well under 45 deg.

## A larger filter and faster bias diodes, tried and not kept

We doubled the filter capacitor (35 x 35 um, about 2.5 pF), which halves the loop gain, and
made the bias path faster. The vbp diode carried three times its current, with MVP and the
slow-end mirror MKP scaled to match, and the vbn diode twice its current, with its steering
pairs, MCN and MKN scaled to match. Each diode kept its current density, so the lock point
moved by 0.2 mV at most. The same ac deck gave:

| Gate | -3 dB from vctrl, before | after |
|---|---|---|
| vbn | 42 MHz | 73 MHz |
| vbp | 16 MHz | 36 MHz |

vbp's lag at 20 MHz fell from 57 to 34 deg. Three scratch variants were run with loop_step
(`signoff sim signoff/gratingtap.toml loop_step --corner C -j 1`, schematic, code 8):

| Variant | Peak after the late step at ff_hot | loop_gain_late at tt |
|---|---|---|
| 25 x 25 um, diodes as before (CI run of commit b473ceb) | ringing, about 60 ns a period, no fit | 0.462 |
| 2x capacitor, vbp diode 3x | +10.3 ps | 0.272 |
| and vbn diode 2x | +7.3 ps | 0.214 |
| vbp diode 4x, vbn diode 3x | +4.6 ps | 0.158 |

The third row went into commit 3e3c04b. In its `make lock-point` runs the error at tt came from
-970 ps to +0.2 ps and then crept to -2.4 ps (it had overshot to +28.6 ps before), and ff_hot
overshot to +44 ps after an 800 ps pull-in (+126 ps before). The full signoff run of that commit
on a clean clone was stopped before its ff_hot linearity run, its mismatch samples and the
ref_drive and pump_buffer benches had finished. It gave:

| Row | Corner | Before (CI run of commit b473ceb) | With the change |
|---|---|---|---|
| conversion_typical | tt | 0.441 LSB, started 5.8 ps from lock | refused, 11.01 ps from lock at the first start |
| conversion | ff_hot | 0.880 LSB, 8.65 ps from lock | 0.880 LSB, 1.69 ps from lock |
| conversion | ss_cold | refused at 11.60 ps | refused at 17.45 ps |
| linearity settle | tt, ss_cold | moved 0.54 ps; settled 10.9 ps short | moved 1.13 and 1.16 ps |
| lock_from_min_delay | three corners | 0.141 to 0.161 us | 0.131 to 0.211 us |

In a scratch linearity run at ff_hot the loop settled (0.08 ps over the last 20 cycles), with a
static phase error of 1.53 ps, a peak DNL of 0.133 LSB and a peak INL of 0.243 LSB.

The ringing was much smaller, but the loop now came back too slowly. At tt the fast part of the pull-in
overshot by about 6 ps and the rest returned with a time constant of about 10 cycles, so the
small-signal loop gain near lock was about 0.1, half the 0.21 that the late step showed. The
conversion bench's first start at 88 ns came before the loop was back within 10 ps, and
conversion_typical, met before, failed. The change was taken out again, and the design is the
one of commit b473ceb. This is the fourth recorded attempt on the rows that rest on the locked
loop, after the three of dll-small-pulse-gain.md.

## What is left to try

The faster diodes with the old 25 x 25 um capacitor were run afterwards in a scratch copy
(`signoff sim signoff/gratingtap.toml loop_step --corner tt` and `--corner ff_hot`, schematic,
code 8, lock point from the scratch variant of the second row). At tt the late step came back within about 6 cycles
(loop_gain_late 0.4815), but after the early step the error still fell to -8.4 ps over 5 cycles
and took about 15 more to return. At ff_hot the loop still rang, with a 45 ns period and
+11.2 ps after the late step (fits 0.0638 and 0.0425). In every variant the early step recovers
more slowly than the late one, so the slow return depends on the sign of the correction more
than on the bias poles. The pump's charge for small pulses in one direction, near its null, is
the next suspect (dll-small-pulse-gain.md). A linearity run of about 250 ns would settle at
every corner even with the slower loop, at about half as much again of that bench's CPU time.
