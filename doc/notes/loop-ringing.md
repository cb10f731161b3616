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

Not done yet. Either the bias path must be faster (more current in MVD, MVP and the vbp diode,
or a smaller mirror ratio into the elements, which the power row leaves room for), or the loop's
crossover must move below about 5 MHz (a smaller pump current or a larger filter capacitor, which
also lowers beta toward the 0.05 to 0.5 of the loop_stability row), or the filter needs a
stabilising zero. A plain series resistor would make each pump pulse step vctrl by I R, so a zero
would need a second capacitor as well. loop_stability, static_phase_error, peak_dnl, peak_inl
and peak_inl_mismatch stay in signoff/pending until this is mended.
