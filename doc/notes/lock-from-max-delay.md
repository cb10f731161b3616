# Lock from the maximum-delay end

lock_max_delay starts the loop filter at vdd, so the line begins at the slow end of its range
(1.2 to 1.8 T), and the phase detector must give DN from the first compared pair. With a delay D
between T and 2T, fb edge k arrives (D - T) after ref edge k + 1 and (2T - D) before ref edge
k + 2. The start state pairs fb k with ref k + 1, which gives DN. Pairing fb k with ref k + 2 would
give UP for (2T - D) every cycle and hold the line at the slow end, and nothing in the detector
itself tells the two pairings apart once it is running.

## Runs

| Run | tt | ss_cold | ff_hot |
|---|---|---|---|
| First circuit | no lock | no lock | no lock |
| CI run of commit 4b8b03d | 19 of 20 settled cycles | parked at 1.5952 T | 8.06 T, edges lost |
| Present loop (`signoff sim signoff/gratingtap.toml lock_max_delay -j 3`) | 0.142 us, 0.99889 T | parked at 1.5957 T | 9.0012 T, edges lost |

| With the idle count and the faster loop (`signoff sim signoff/gratingtap.toml lock_max_delay --corner ss_cold,ff_hot -j 2`, tree of commit 23e85cc) | not run | 1.5977 T from the first edges | 18.0 T, edges lost |
| Re-arming phase detector and L 20 strings (CI run of commit 119ea81) | 0.192 us, 0.99831 T | 0.192 us, 0.99477 T | 16.0009 T, 16 edges lost |

Every figure is from the schematic at code 8. The third row is the third recorded attempt on
lock_from_max_delay and period_from_max_delay. Both rows stay in signoff/pending with it. The
fourth row changed nothing at the slow end itself. The pump now holds the line at the slow end
for 16 periods while the detector runs, and at ff_hot more edges are lost in that time, so the
count reads 18.0 T in place of 9.0 T. The slow end is taken up on its own (design review C18,
C19 and C24).

The last row is the design after the slow-end work of design review C18, C19, C24 and C25: the
phase detector re-arms within 250 ps of the fb edge at ss_cold (gt_pfd.md), and the strings' drag
is under a fifth of the element's slow-end current at every corner, so no edge is lost from rest
(gt_line.md). tt and ss_cold now lock from the slow end. At ff_hot tap 16 stops for 39 ns from
55.2 ns, about where the pump's 16 idle periods end, while tap 0 runs on (tap 16's last edge before
the gap at 55.18 ns, the next at 94.34 ns); the loop then settles with the line one period long,
but the detector counts edge for edge and reads 16.0 T. range, with vctrl held at vdd, loses no
edge at ff_hot at either temperature, so the stall comes with the loop's own start; it is not analysed yet (the pump's legs leaving
vrep and the bias nodes kicked as vctrl leaves the rail are the first things to look at).
The run's state file shows that the stall is not a lack of current at the slow end: tap 16 stops
at 55.2 ns with vctrl still at 1.974 V, vctrl then falls steadily under the DN pulses that the
detector gives for reference edges without fb edges (1.70 V at 65 ns, 1.13 V at 80 ns), passes the
lock point (0.81 V) at about 88 ns with tap 16 still stopped, and tap 16 starts again only at 94.3
ns with vctrl at 0.63 V, from where the loop settles at 0.81 V. The line was held in a state that
the lock point's current could not break, which points at the strings holding the taps (the
closing and E-1 segments far out of phase) rather than at the slow end.
This is the fourth recorded attempt on lock_from_max_delay and period_from_max_delay. The
sections below describe the two faults as they were found.

## ss_cold: a missed reference edge at the slow end

A probe run of the same deck at ss_cold (40 ns after enable, upb, dnb, ref_b, fb_b, vrep and the
pump's tail nodes saved) shows the first pair right and the second one lost:

| Time (ns) | Event |
|---|---|
| 22.342 | ref_b rises, dnb falls at 22.546 |
| 23.974 | fb_b rises (D = 1.64 T) |
| 24.319, 24.326 | dnb and upb rise: reset ends |
| 24.662 | ref_b rises, no DN follows |
| 26.388 | fb_b rises, upb falls at 26.574 until the next ref edge |

The reference edge at 24.662 ns came 336 ps after the reset ended. The ref side of the phase
detector only re-arms while ref is low and its n1 node is free of the reset stack, and at
ss_cold, -40 C that takes longer than 336 ps. The gap was short because the line's first edges
do not yet come a period apart (tap 0 rose 2.46 ns and then 2.32 ns after the edge before, see
conversion-start.md), and because the phase detector's reset takes 350 ps from the fb edge. From
then on the detector paired fb k with ref k + 2 and gave about 1 ns of UP a cycle. vctrl rose back
from 1.54 V to 1.573 V and stayed there with the line at 1.5957 T.

The fix is in gt_pfd: the precharge switch of each side is cut by a delayed copy of its input,
so n1 precharges on into the input's edge (gt_pfd.md).

## ff_hot: edges lost at the slow end

At ff_hot the loop did reach the lock point (vctrl 0.818 V after 100 ns, the same as the
lock_min_delay run), but tap 16 rose 121 times against 130 for tap 0, so edges were lost while the
line was at the slow end, and the lock detector, which counts edge for edge, read 9.0 T. The line
at ff_hot runs only 2.6 times the string current at its slow end (gt_bias.md), and the first edges
through a line at rest are the weakest. Raising the element's slow-end current against the
string current is the fix: the strings are now L 20 um (gt_line.md).
