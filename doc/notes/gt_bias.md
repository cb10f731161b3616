# gt_bias: failures and fixes

## Start-up held the reference in a false state
With a W 1, L 0.5 start-up pull-down on nc, the mirror ran with na at 0.2 V and the start-up
never turned off (DC operating point, tt, 27 C). The start-up device stole the current that the
follower MR2 needed. MS3 is now W 0.42, L 10 (a few uA) and MS2 is W 2, so na reaches its
operating point and the start-up turns off at every corner.

## No headroom at 1.62 V
With pfet_01v8 mirror devices (about 1.3 V source-gate at 25 uA, L 1) the node nb sat at the
supply at ss, -40 C, and the reference lost regulation. The mirror is pfet_01v8_lvt and the
follower MR2 is a wide nfet_01v8_lvt (W 32, L 0.5), which leaves 0.23 V across MR3 at ss, 1.62 V,
-40 C (DC operating point).

## Start-up device model bin
An nfet_01v8 of W 0.42, L 20 stops ngspice at ss with a negative pclm in its model bin. MS3
uses L 10.

## Slow-end clamp against line stall
The clamp is one unit of the reference current (MO1) with RREF at 37 um, which gave the line
1.14 T at tt, 85 C in an open-loop scratch run. With the poly sense resistors added to gt_line
the line no longer propagates at the slow end at tt, 85 C and at ss_cold at either temperature:
the range bench of the CI run prints no max_delay_periods there, and lock_max_delay, which
starts from vctrl at vdd, reads 2.01 T at tt and 9.07 T at ss_cold because edges are lost in the
stalled line before the loop pulls it out. A smaller RREF (33 um, about 19 uA) with four units in
MO2 was tried in scratch runs afterwards; it is not in the design and not signed off yet.

## Still open
- The fast end is 0.36 T at ff, 1.98 V, -40 C and 0.40 T at 85 C (signoff sim range, ff_hot),
  under the 0.5 T that the plan aims for at ff. The limiter (MO2, 4x) is sized for 0.85 T at
  ss, 1.62 V, -40 C, and the reference gives its highest current at ff, so both ends cannot be
  met with one current.
- The delay gain is far from constant. At tt, 27 C the line gives 0.53, 0.64, 0.91, 1.22 and
  1.31 T at vctrl 0.3, 0.6, 0.9, 1.2 and 1.5 V (scratch deck on the built cell netlists, five
  lines in one run), so K_dl is about 0.15 T/V near the fast end, 1.0 T/V (2.5 ns/V) at lock
  near 1.0 V and 0.3 T/V near the slow end. The limiter flattens the low end and MC's
  threshold the high end.
