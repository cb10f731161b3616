# gt_pfd: phase detector

gt_pfd is a tri-state detector built from two true single-phase stages, one on ref (tap 0's buffer)
and one on fb (tap 16's buffer). Each side precharges its n1 node while its input is low and hold
is off, evaluates n2 low on the input's rising edge, and drives g high, which pulls upb or dnb low
through the output driver. When both g are high, two series nmos stacks on each n1 reset the pair.
The reset overlap t_rst and the stack sizes are in pfd-reset-overlap.md. Both sides are identical,
because the pump's static phase error depends on their symmetry.

| Pin | Dir | Description |
|---|---|---|
| ref, fb | in | tap 0 and tap 16 through their buf_2 |
| en | in | low holds both sides; the ref side arms on the first ref edge after en rises |
| run | in | enables the output drivers; high after the pump's idle periods |
| upb, dnb | out | active-low pump controls |
| vdd, vss | supply | |

## Precharge switch on a delayed copy of the input

Each n1 precharges through two pmos in series: M2 (10 um, gate on hold) and M3 (5 um). M3's gate
is not the input pin itself but a copy delayed by two inverters (M44 to M47 on the ref side, M48
to M51 on the fb side: pfet 1 um and nfet 0.5 um, then 3 and 1.5 um, all L 0.15). The precharge then runs on for about 70 to 80 ps into
the input's edge and is cut by a sharp edge, instead of fading out over the buffer's slow one.

The delayed cut needs the reset to release after M3 is off. With fb leading by 1 ns at ff_hot,
-40 C, M3 is off 84 ps after ref and the stacks release at 138 ps. A sweep of fb leading ref from
-1000 to 2000 ps at ff_hot, -40 C and ss_cold, -40 C showed no extra pulse, and the reset pulses
stayed within about 5 ps of the earlier detector's.

## Re-arm after a long DN pulse

At the slow end fb comes late by up to 0.8 T, and the next ref edge only about 0.2 T after fb.
In the lock run from the maximum-delay end at ss_cold the detector gave no DN for a ref edge 336
ps after a reset, paired each fb edge with the wrong ref edge from then on, and held the line at
1.5977 T (lock-from-max-delay.md).

bench/pfd_rearm.sp drives 15 copies of the detector, each with its pump at code 8, with the
slow-end pattern at gaps of 150 to 500 ps between the fb edge that ends a DN pulse and the next
ref edge. It prints the shortest gap at and above which every copy gave DN on each of three
test edges (row ``pfd_rearm_gap``, 350 ps at most, at -40 and 85 C).

At ss_cold, -40 C the reset loop releases about 300 ps after the fb pin: n2f falls at 75 ps, gf
rises at 159 ps, n1r is pulled down at 208 ps, n2r restored at 255 ps and gr falls at 303 ps.
n1r (about 28 fF) must then reach about 0.8 V before ref turns M3 off. With M3 on the ref pin, M3
faded out over the whole ref edge (about 100 ps from the buf_2 at ss_cold), so the precharge had
to be done before ref started to rise.

| Detector | tt | ss_cold | ff_hot |
|---|---|---|---|
| First circuit: 1 um precharge pmos, M3 on ref | missed at 500 | missed at 500 | 475 (-40 C), missed at 500 (85 C) |
| M2 10 um, M3 5 um, M3 on ref | 300 / 300 | 425 / 400 | not finished |
| As built, M3 on the delayed ref | 175 / 175 | 250 / 250 | 150 / 150 |

Figures are rearm_gap_ps in ps at -40 / 85 C, schematic, from `signoff sim` of pfd_rearm with the
bench's row at each corner (scratch configuration, tree of commit 8157864 with the detector as
listed). Splitting the output driver off g, so that g carries only the stacks, made gr fall 23 ps
sooner and left the gap at 425 ps. Wider evaluate devices and wider stacks added their load back
to g or n1r, and 18 um precharge devices out-fought the 4 um stacks so that the reset never ended.

With the built detector, `signoff sim signoff/gratingtap.toml cp_trim --corner C` gives t_rst of
101.5 / 106.0 ps at tt, 145.8 / 144.7 ps at ss_cold and 74.3 / 83.1 ps at ff_hot (-40 / 85 C), the
smallest charging pulse at 1 ps and every trim step at 1.94 to 1.98%. ss_cold's t_rst is 4 ps
under its 150 ps limit. One pfd_rearm run takes about 3 CPU-minutes.
