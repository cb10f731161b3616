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

## Fix

The filter capacitor is now 35 x 35 um (about 2.5 pF, twice the old one), which halves the
loop gain, and the bias path is faster. The vbp diode carries three times its old current, with
MVP and the slow-end mirror MKP scaled to match, and the vbn diode twice its old current, with
its steering pairs, MCN and MKN scaled to match. Each diode keeps its current density, so the
lock point did not move. The same ac deck gives:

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
| and vbn diode 2x (built) | +7.3 ps | 0.214 |
| vbp diode 4x, vbn diode 3x | +4.6 ps | 0.158 |

We kept the third row, which costs less supply current than the fourth. In its scratch
linearity run at ff_hot the loop settled (0.08 ps over the last 20 cycles) and read a static
phase error of 1.53 ps, a peak DNL of 0.133 LSB and a peak INL of 0.243 LSB.

## Still open

At tt the loop still creeps toward its final lock point over about 20 cycles after the fast
part of the pull-in, so the scratch linearity run at tt moved 1.13 ps over its last 20 cycles,
and the early-step fit of loop_step finds no geometric recovery. The creep is slower than the
loop gain that the late step shows (0.21), so the pump's gain near its null lead seems lower
than its gain at 39 ps. This was not measured further. This change is the fourth recorded attempt on
the rows that rest on the locked loop, after the three of dll-small-pulse-gain.md.
