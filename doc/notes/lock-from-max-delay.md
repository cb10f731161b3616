# Lock from the maximum-delay end

lock_max_delay starts the loop filter at vdd, so the line begins at the slow end of its range
(1.2 to 1.8 T), and the phase detector must give DN from the first compared pair. With a delay D
between T and 2T, fb edge k arrives (D - T) after ref edge k + 1 and (2T - D) before ref edge
k + 2. The start state pairs fb k with ref k + 1, which gives DN. Pairing fb k with ref k + 2 would
give UP for (2T - D) every cycle and hold the line at the slow end, and nothing in the detector
itself tells the two pairings apart once it is running.

lock_max_delay starts the DLL as the pin table allows: the supply on, enable low and ref_clk stopped
low, so that the clamp reference starts from its clock-off operating point with no .ic; ref_clk runs
from 20 ns (PULSE with 50 ps edges into the kit buf_4 and 5 fF), and enable (a 100 ps edge into a
buf_2) rises with ref_clk's rising edge at 80 ns, exactly the 60 ns lead. vctrl starts at vdd.
lock_min_delay starts the same way with ref_clk stopped high, its first falling edge at 20 ns, and
vctrl at 0, so the two benches raise enable at the two phases of ref_clk.

## Runs

| Run | tt | ss_cold | ff_hot |
|---|---|---|---|
| First circuit | no lock | no lock | no lock |
| CI run of commit 4b8b03d | 19 of 20 settled cycles | parked at 1.5952 T | 8.06 T, edges lost |
| Faster loop (`signoff sim signoff/gratingtap.toml lock_max_delay -j 3`) | 0.142 us, 0.99889 T | parked at 1.5957 T | 9.0012 T, edges lost |
| With the idle count (tree of commit 23e85cc, ss_cold and ff_hot) | not run | 1.5977 T from the first edges | 18.0 T, edges lost |
| Re-arming phase detector and L 20 strings (CI run of commit 119ea81, clamp from .ic, 61.25 ns lead) | 0.192 us, 0.99831 T | 0.192 us, 0.99477 T | 16.0009 T, 16 edges lost |
| Circuits of commit 119ea81 started from a stopped clock, 60 ns lead (scratch) | not run | 3.6871 T, held at the slow end | not run |
| Clock-stopped detector, line with E-1 and E0 doubled, earlier retiming cell (scratch `signoff sim` of the working tree) | not run | 0.191 us, 0.99935 T | 0.183 us, 1.0012 T |
| The same with the retiming cell doubled (CI run of commit 9e5420c) | 0.173 us, 1.00028 T | 0.193 us, 0.99914 T | 14.001 T, 14 edges lost |
| Supply share in gt_clamp_ref (CI run of commit 5231782) | 0.211 us, 1.00063 T | 0.191 us, 0.99908 T | 0.198 us, 1.0008 T |
| Share from RV alone, kit cells extracted (CI run of commit 87105d7) | 0.181 us, 1.00026 T | 0.196 us, 0.99843 T | 0.176 us, 1.00103 T |

Every figure is from the schematic at code 8. Each row is an attempt recorded on
lock_from_max_delay and period_from_max_delay: a missed reference edge at ss_cold (gt_pfd), edges
lost at ff_hot (the strings, then the line's own stall at the slow end) and, once the benches started
from a stopped clock, the clamp reference not settled at enable (below).
The CI run of commit bb52895, with the same circuits and only the benches' trtol and load netlist
changed (bench-run-time.md), read 0.173 us and 0.99976 T at tt, 0.191 us and 0.99909 T at ss_cold,
and 13.001 T at ff_hot, tap 16 stopping from 136.7 to 168.5 ns; it is not counted as an attempt.

## Started from a stopped clock

The benches used to start the clamp reference from a settled .ic, as a stand-in for the 60 ns of
ref_clk before enable. From the clock-off operating point it is far from settled then: 60 ns after
ref_clk's first edge the clamp current stood 35% under its final value at ss_cold, -40 C, 80% under
at 85 C and 48% over at ff_hot, -40 C (gt_clamp_ref.md). At ss_cold the line then started slow,
the detector paired fb k with ref k + 2 and held it there: the deck above, with the circuits of
commit 119ea81, held vctrl at 1.578 V, and the lock detector read 3.6871 T (the first wave at 3.93
T, four edges lost; scratch `signoff sim` of the bench as committed now, on a copy of that tree).

The fix is in gt_clamp_ref: a clock-stopped detector keeps the reference's loop running at one to
four times its current while ref_clk is stopped, so after a restart the current settles from above,
within 3% 60 ns after the first edge at every corner and both temperature ends. The line then never
starts slower than its clamped end. A longer lead in the pin table would not have removed the
parked state, so the pin table's 60 ns stays.

## ff_hot: tap 16 stops at the slow end

In the CI run of commit 119ea81 tap 16 stopped for 39 ns from 55.2 ns at ff_hot while tap 0 ran on,
so the detector, counting edge for edge, read 16.0 T. range, holding the line at vdd for 105 periods
in place of ten, showed the same stall without the loop at ff_hot, -40 C (gt_line.md, "Tap 16 stops
at the slow end"): the closing segment's pull on tap 0 made the slow end drift from wave to wave
until tap 16 stopped. With E-1 and E0 doubled and the earlier retiming cell, lock_max_delay at ff_hot
locked in 0.183 us at 1.0012 T (scratch `signoff sim` of the working tree). With the retiming cell's
stages doubled for the doubled E-1, which changes nothing but the edges into E-1, the CI run of
commit 9e5420c lost 14 edges at ff_hot and read 14.001 T, so the fix is marginal there.

A copy of that run's deck with the line's nodes saved (scratch, 180 ns) shows the same drift as
range's stall, with the bias steady: vbp and vbn stay at 1.16 and 0.71 V from 125 to 140 ns while
the pump pulls vctrl from 1.97 to 1.67 V, since the steering pairs do not move the bias above about
1.35 V at ff_hot (k_dl_linear in signoff/pending). Tap 0 and p8 keep a 2.5 ns spacing, while the
spacing of tap 16's edges falls from 2.46 to 2.38 ns over the last five before it stops at 134.27
ns; p14 follows (2.42, 2.36, 2.12 ns, then a gap of 10 ns) and p12 and p13 lose one edge each. The
wave-to-wave drift starts at the end of the line and walks back up it. Tap 16 starts again at 168.49
ns with vctrl at about 0.9 V. lock_from_max_delay and period_from_max_delay at ff_hot stand in
signoff/pending with this case.

The stall was the line's own and needed no loop: held at vdd with gt_dll's drive, the slow half
stopped tap 16 at ff_hot at both temperatures, and 3 uA more clamp current held it (gt_line.md).
gt_clamp_ref's supply share (then a diode and a resistor, now a resistor alone, gt_clamp_ref.md) gives
more current at ff, and with it lock_max_delay at ff_hot locks in 0.176 us at 1.00103 T (CI run of
commit 87105d7), and the row is met at every corner.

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

## ff_hot: edges lost from rest

With the L 9.75 strings tap 16 rose 121 times against 130 for tap 0 (9.0 T read): the element's
slow-end current was only 2.6 times a string segment's there. The strings went to L 20 um
(gt_line.md).
