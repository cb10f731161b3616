# Loop-gain fit on the 6x line

## Case

In the CI run of commit 9e5420c (schematic, code 8) loop_step printed a loop gain of 0.0001 at tt
(early step) and at ss_cold (both steps), and 0.0045 at ff_hot (early step), against 0.05 to 0.5;
the late steps at tt and ff_hot read 0.0534 and 0.1357, and the overshoot row met (0.0957 at worst).
The run of commit 119ea81, on the 4x line, read 0.0688 to 0.1623.

## What the run shows

A scratch script read t16 - t0 - T per cycle from that run's taps.txt at tt. After the late step
(118 ns) it reads +4.8 ps in the first cycle, about 0.12 of the 39 ps step, then +4.8, +1.6, and
rises again to a peak of +5.1 ps about five cycles after the step, from where it decays by about 0.9
a cycle to +0.7 ps at 167 ns. The loop does answer the step; the fit in measure/loop_gain.py, which
looks for the largest correction within the first eight cycles and fits a geometric recovery from
it, reads this two-humped answer as no recovery.

## Cause

Not found. The second hump comes after the first cycle's correction and would fit a slower bias path:
the 6x element and the doubled E-1 and E0 put about 1.66 times the gate area on vbp, whose pole
fell to 25.3 MHz at tt, 85 C in the same run (bias-poles.md). Whether the fit or the loop is at fault
is the first thing to settle, with the bias poles. loop_stability stands in signoff/pending.
