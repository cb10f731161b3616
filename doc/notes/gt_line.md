# gt_line and gt_delay_cell

The line is 19 differential elements of one cell on one vbp and vbn: E-1 shapes the reference into
E0, E0 launches tap 0, E1 to E16 form the line and E17 is tap 16's later neighbour. E-1 and E0 are
two copies of the cell in parallel, and tap 0 and its complement carry a MIM of their own (below,
"Tap 16 stops at the slow end"). Each element is a pair of current-starved inverters (one a rail)
with a weak cross-coupled latch on its own starving pair. A rising and a falling string of
res_high_po, four resistors between neighbouring taps, interpolate the 64 phases, and every string
node drives a sense input through a series resistor that matches its lag to the middle node's. The
sense outputs are the phases; the falling string and the far ends of the E-1 and E17 segments carry
dummies, the sense inverter's gates without its output stage. The netlist that the drawing takes,
with the reason for each size, is at the end of this note.

The open-loop figures below come from scratch decks (plain ngspice or `signoff sim` of a scratch
configuration, the kit's combined models, the reference through kit buffers, the line on gt_bias
with vctrl held). The decks are not in the repository; each figure names its corner, bias and run.

## Strings stronger than the elements
The first line, with about 1.5 k a string resistor and 100 uA elements, never propagated: a
switching tap saw its two string neighbours at the opposite rail, and the strings sourced about
600 uA into it (tt, 100 uA).

## Unstarved latch
With 0.42/0.5 latch inverters on the rails the latch was stronger than the starving current at
70 uA and held the taps. It now runs from its own starving pair at an eighth of the element's width.

## Intermediate nodes lag the taps
The string nodes between taps are loaded by the sense inputs and lagged the taps by 44, 71 and 51
ps (10.7 k, tt, 150 uA), a 4-bin DNL pattern of about +-0.9 LSB. Each tap and the first and third
node of an interval now reach their sense inverter through a res_high_po that matches the middle
node's lag. The values are tuned on the poly resistors themselves, since their own distributed
capacitance adds to the lag (35 k of poly gave 102 ps into 2 fF against 67 ps ideal).

## Fast end too slow at ss, 1.62 V, -40 C
With 24/8 um starving devices the line reached only 0.86 T at 500 uA. The starving devices were
widened, and range's fast end at ss_cold is now 0.77 T.

## String drag at the slow end
Each opposing string segment draws about vdd / 4R from a switching tap. With the strings at L 9.75
um (4R about 39 k at ff_hot, 85 C) the element's slow-end current was only 2.4 to 2.6 times that at
ff_hot (3.4 to 3.7 at tt), against the quarter rule, and a line started at rest at its slow end lost
edges: range at ff_hot read a slow end of 2.631 T (85 C) and 2.498 T (-40 C) and lost 5 and 4 of 7
edges between tap 0 and tap 16 (scratch copy of range with the lost-edge count, tree of commit
8157864). More slow-end current at the same load would have pulled ff_hot's slow end under one
period, so the string resistance went up instead.

For 5:1 at ff_hot, 85 C against about 130 uA the string may draw 26 uA, so 4R must reach 76 k.
res_high_po at W 0.35 reads 19.0 k at L 20 um at ff, low passives, 85 C (DC operating point of the
kit model), and the ratio is now:

| Corner | -40 C | 85 C |
|---|---|---|
| tt | 6.6 | 7.3 |
| ss_cold | 8.1 | 9.8 |
| ff_hot | 4.7 | 5.2 |

range with the lost-edge count (a scratch copy of the bench as committed, `signoff sim` at each
corner and temperature, tree of commit 8157864 with the L 20 line):

| Corner | Temp | min_delay_periods | max_delay_periods | Lost edges, fast / slow |
|---|---|---|---|---|
| tt | -40 C | 0.531 | 1.463 | 0 / 0 |
| tt | 85 C | 0.522 | 1.336 | 0 / 0 |
| ss_cold | -40 C | 0.771 | 1.746 | 0 / 0 |
| ss_cold | 85 C | 0.706 | 1.369 | 0 / 0 |
| ff_hot | -40 C | 0.454 | 1.575 | 0 / 0 |
| ff_hot | 85 C | 0.457 | 1.660 | 0 / 0 |

We expected the slow end to shorten with less drag (delay as C V_trip / (I - I_s)), but it grew by
0.1 to 0.23 T at tt and ss_cold. At the slow end the string helps the switching tap from its
leading neighbour as much as it drags it from the trailing one, so the simple model has the wrong
sign. The sense series resistors were retuned for the slower nodes (below).

## Sense thresholds and mismatch
Under the kit's mismatch models the locked DLL's ten samples read a mean peak INL of 1.250 LSB
(0.971 to 1.685, CI run of commit af5c8a7) against 0.8. An open-loop copy of the line at the tt lock
bias (vctrl 0.8847 V), with each device group's mismatch switched off by its instances' mult
parameter, split it (10 fixed seeds at tt, about 2 CPU-minutes a sample, scratch configuration,
tree of commit 8157864). The kit draws every MOSFET's and res_high_po's mismatch as
AGAUSS/sqrt(l w mult), and mult is used nowhere else, so mult = 1e12 silences a device without
changing it. Sigma is per phase over the samples, and the peak includes the line's own shape
(0.151 LSB with no mismatch).

| Groups with mismatch | Peak INL mean (LSB) | Range | Sigma, taps / interpolated (ps) |
|---|---|---|---|
| every group | 1.276 | 1.031 to 1.910 | 18.3 / 19.0 |
| sense inverters | 1.204 | 1.023 to 1.666 | 16.8 / 17.0 |
| tap buffers (buf_2 on tap0 and tap16) | 0.301 | 0.183 to 0.597 | 5.6 / 5.3 |
| starving devices | 0.283 | 0.196 to 0.604 | 2.8 / 2.8 |
| latch | 0.196 | 0.160 to 0.256 | 1.5 / 1.4 |
| switching devices | 0.177 | 0.156 to 0.204 | 1.4 / 1.3 |
| resistors, E-1, E17, phase loads, MIM | 0.167 | 0.155 to 0.201 | 0.9 / 0.9 |

The sense inverters carry the spread. At 0.42/0.15 the kit gives the nfet a threshold sigma of 55
mV and the pfet 23 mV. The sense inputs slew at 4 to 5 mV/ps at the threshold, and while the input
is still ramping the output follows the nfet more than the inverter's DC threshold, so each phase
moves by 16.8 ps (0.43 LSB) and the peak of 64 of them averages about 2.6 sigma. A mean peak of 0.6
LSB needs about 5 ps a phase from every group together. The starving devices give 0.1 LSB of
their own (sigma_e about 1.9 ps an element, a Brownian bridge between the pinned taps) and would
need four times the gate area on vbp to halve it, so they stay as they are.

A sense nfet of 0.84/0.25 (about 15 mV) with the pfet at minimum keeps the input load at about
3.2 fF with the wire (2 fF today), and each phase then moves by 4.4 ps from the sense stage alone.
With it and retuned series resistors the open-loop copy read a mean peak INL of 0.430 LSB (0.289
to 0.620) on the L 9.75 string with larger tap buffers as well, and 0.654 (0.474 to 0.807) with
today's buf_2 and the old series resistors. The tap buffers set the lock point, since the loop pins
their outputs, and their difference (15.7 ps sigma) is a gain error of the whole line; a buffer with
a larger first stage halves it.

The larger sense input slows the string nodes. At tt, vctrl 0.875 V, open loop, the line went from
0.9773 to 0.9956 T, and the phase pattern with the series resistors of the L 20 string read
-0.088, -0.041, +0.199 and -0.069 LSB over an interval's four bins. Each um of series resistor
moves its phase by about 4 ps, and series resistors of 45.6, 11.8 and 12.85 um gave +0.004,
-0.004, -0.007 and +0.007 LSB (`signoff sim` of a scratch open-loop deck, ideal 19.1 uA unit
current, tt).

| String | Sense | Series R tap / first / third (um) | Pattern (LSB) |
|---|---|---|---|
| L 9.75 | 0.42/0.15 | 26.3 / 6.6 / 8.6 | +0.015, -0.063, +0.040, +0.008 |
| L 20 | 0.42/0.15 | 46.8 / 12.2 / 14.75 | +0.012, -0.004, +0.002, -0.010 |
| L 20 | 0.84/0.25 nfet | 46.8 / 12.2 / 14.75 | -0.088, -0.041, +0.199, -0.069 |
| L 20 | 0.84/0.25 nfet | 45.6 / 11.8 / 12.85 | +0.004, -0.004, -0.007, +0.007 |

On the line with the element at 4x its bias diode, that sense stage stalled ff_hot's slow end at
-40 C: range read 2.638 T and lost 4 edges, where minimum sense inverters read 1.575 T (`signoff sim
signoff/gratingtap.toml range` with the earlier ten-period deck; the first recorded attempt on the
line's mismatch). The element is now at 6x with its tap load scaled with it, E-1 and E0 are doubled
(below), and the 0.84/0.25 sense nfet with the 45.6 / 11.8 / 12.85 um series resistors is in the
design; the locked loop's ten mismatch samples read a mean peak INL of 0.529 LSB (CI run of commit
9e5420c). The falling string's and the far ends' sense loads are now the sense inverter's gates alone
(gt_sense_dummy): the 69 falling-string dummies with an output stage drew 0.43 mW at tt and load no
phase.

Below about 75 to 80 uA an element does not sustain its waves, which sets how low the slow-end
clamp may go (gt_bias.md).

## Tap 16 stops at the slow end

range used to hold enable for ten periods. Held at vdd for 105 periods (the bench now), the line of
commit 580ad0f at ff_hot, -40 C ran its slow end for about 20 periods and then stopped tap 16 while
tap 0 and p8 ran on: 74 of the edges that left tap 0 never reached tap 16 (scratch `signoff sim` of
the new range deck on that tree). The bias stayed within 4 mV, so only the end of the line stopped.
The lock from the maximum-delay end at ff_hot lost its 16 edges the same way (lock-from-max-delay.md).

What the diagnostic copies of the slow half of range showed (ff_hot, -40 C, vctrl at vdd, scratch
decks on that tree):

| Copy | Slow end | Edges |
|---|---|---|
| as committed | 1.56 T falling to 1.34 T over about 20 periods, then stops | lost |
| the closing segment's last resistors (N15 to tap 0, both strings) taken off | 1.58 T, steady | none lost |
| no strings | 1.31 T | none lost |
| strings at L 30 and at L 40 | stops | lost |
| clamp current 15% lower / 20% higher | no wave / 1.33 T | - / none lost |
| E13 to E16 doubled | stops | lost |
| E-1 and E0 doubled | 1.533 T settling to 1.468 T | none lost |
| every element and its tap load at 1.5x, minimum sense | holds at all six points, but 1.131 T at tt, 85 C | none lost |

Cause: at the slow end the closing segment joins N15 to tap 0 far out of phase, so its current
moves tap 0's edge by a share of about I_s / I of the element that drives tap 0, and how far depends
on where the previous wave stands. That is a loop from wave to wave, and at ff_hot, -40 C, where the
element's slow-end current is the smallest multiple of a segment's, it ran off instead of settling:
the slow end drifted and tap 16 lost its edges. Longer strings did not stop it, and neither did
stiffer elements at the end of the line; taking the closing segment off, or doubling the element that
drives tap 0, did.

The fix doubles E-1 and E0 (two copies of the cell in parallel), which halves the segment's share on
tap 0. Doubled alone, tap 0's edge was faster than tap 16's, the phase detector's two buf_2 turned the
slope difference into delay, and a scratch linearity run at tt read a static phase error of 17.4 ps.
A MIM of 3.9 x 3.9 um (about 33 fF) on tap 0 and on n0 makes E0's load about twice a ring tap's:
E1's inputs, the sense and string loads and the tap buffer are about 35 fF on each rail against
about 37 fF of E0's own tap load and drains. With it the same deck read 1.16 ps at tt and 3.04 ps at ff_hot (scratch `signoff sim` of linearity
on a copy of the working tree, started from the earlier lock point).

The element itself went to 6x its bias diode (W 108 / 36, L 0.25) with its tap MIM at 2.45 um, which
keeps the delay and brings the element's slow-end current to about six times a segment's at ff_hot,
-40 C; that carries the larger sense nfet (above). Attempts recorded on range_slow_lost_edges and
range_max_delay: strings at L 30 and L 40 (stalled); the 6x element with the 0.84/0.25 sense and the
clamp at 3.25 um, E-1 and E0 single (stalled, 89 edges lost); E-1 and E0 doubled (held, 17.4 ps
static phase error at tt); the MIM on tap 0's rails (held with the earlier range drive, stopped
with gt_dll's); the clamp's supply share (this design, below).

With the reference drive that range used then (ref_clk through 50 ohm into a buf_2, enable into a
buf_1, no tap buffers) this design kept every edge at the six points. Driven as gt_dll is driven
(ref_clk from a buf_4 with 5 fF, enable through a buf_2, the phase detector's buf_2 on tap0 and
tap16), the line held at vdd still stopped at ff_hot at both temperatures. Scratch deck of the slow
half for 64 periods, `signoff sim` at ff_hot, tree of commit 0b08f6c:

| Copy | ff_hot, 85 C | ff_hot, -40 C |
|---|---|---|
| as committed | 1.595 T falling to 1.337 T, tap 16 stops at 132 ns | 1.47 T falling to 1.28 T, stops at 127 ns |
| early segment taken off tap 16 | drifts, stops at 147 ns | not run |
| closing segment taken off tap 0 | 1.570 T, steady | drifts, loses 2 edges, then 1.207 T |
| E16, or E15, or E14 and E15 doubled | stops | stops |
| 3 uA more clamp current | 1.383 T, steady | 1.292 T, steady |
| 2 uA less clamp current | stops at 105 ns | not run |

tap16's low level rose by a few tens of millivolts a period and n16's high level fell until neither
crossed vdd / 2, while tap 0 and p8 kept every edge and vbp and vbn stayed within 17 mV. At 85 C the
closing segment drives the drift; at -40 C the line drifts even without it, so the element's
slow-end current is simply too small against the strings' drag at ff, 1.98 V with low passives.
Stiffer elements at the end of the line did not help; more slow-end current did. The range window
leaves no room to raise the clamp everywhere, since tt, 85 C and ss_cold, 85 C sat near 1.3 T, so
gt_clamp_ref now adds a share from the supply through a resistor, 0.54 to 0.79 uA at ff and 0.37 to
0.55 uA at ss (gt_clamp_ref.md, "Supply share"). The drag it answers grows with vdd and falls with
the poly resistance, and so does the share. range now drives both lines as gt_dll does, with the tap
buffers, range_soft keeps the earlier drive for the slow end at ff_hot, and slow_end holds the slow
line at the other supply end of each corner; their figures are in the README.

## E-1 and the earlier neighbour of tap 16
E-1 is one more copy of the element on the same vbp and vbn, placed ahead of E0. ref_p and ref_n
drive E-1, and E-1's outputs (early_p, early_n) drive E0, so that E0 switches on edges shaped by
an element rather than by logic gates. Every element inverts, so early_n rises one element ahead
of tap 0, which at lock is exactly one period before N15 rises. We join early_n to tap16 with
four string resistors, and early_p to n16 in the same way on the falling string. The three
intermediate nodes of each segment carry the sense dummies and series resistors of a ring
interval, and early_p and early_n carry a tap's sense dummy, as the far ends of E17's segment do.
Tap 16 then has the same string neighbours and loads as tap 0. Away from lock this segment is
mis-phased by T - 16 d, like the ring's closing segment.

The figures below come from open-loop scratch decks of the schematic (plain ngspice, not in the
repository), on the L 9.75 string with minimum sense inverters. The retiming cell takes ref_clk from a buf_4 behind 200 ohm, the line runs on
gt_bias with vctrl from a source, the phases carry gt_phase_load and tap0 and tap16 the buf_2
and 3 fF of gt_dll. vctrl was set by a secant search of at most three steps, so that t16 - t0
came within 7 ps of T, and the rising edges (P0, N1, P2 ... N15, P16) were timed at vdd / 2 on
one wave 24 ns after the start. Times are in ps, and mean is (t16 - t0) / 16. With the model
files that signoff includes (the kit's combined models):

| Corner | Line | vctrl (V) | t16 - t0 | t1 - t0 | t2 - t1 | d16 | mean |
|---|---|---|---|---|---|---|---|
| tt | first circuit | 0.872 | 2504.8 | 174.3 | 147.5 | 167.7 | 156.6 |
| tt | as committed | 0.875 | 2499.3 | 144.5 | 157.1 | 159.6 | 156.2 |
| ss_cold | first circuit | 0.365 | 2493.2 | 177.8 | 145.9 | 163.6 | 155.8 |
| ss_cold | as committed | 0.376 | 2496.9 | 155.5 | 154.7 | 162.5 | 156.1 |

The first runs used the kit's older ngspice corner library (libs.tech/ngspice). It runs this
line about 30% slower at tt (T at vctrl 0.64 V) and cannot bring it down to T at ss_cold even at
vctrl = 0, and its end-tap errors differ in size and even in sign (first circuit at tt: d16 149.1
against a mean of 156.1 ps there). Only figures from one model set can be compared. The steps in
between and the diagnostics below come from that library, at tt:

| Line (older library, tt) | t16 - t0 | t1 - t0 | t2 - t1 | d16 | mean |
|---|---|---|---|---|---|
| first circuit | 2496.9 | 165.5 | 152.3 | 149.1 | 156.1 |
| E-1 and its segment, first retiming cell | 2499.9 | 132.6 | 165.8 | 158.3 | 156.2 |
| E-1 and its segment, matched drive | 2500.1 | 144.5 | 159.3 | 161.4 | 156.3 |
| as committed, with tap buffer loads on n0 and n16 | 2500.1 | 150.1 | 155.9 | 161.9 | 156.3 |
| scratch only, a tap buffer copy on both rails of every ring tap | 2504.1 | 150.3 | 156.9 | 155.3 | 156.5 |

### Skewed drive into E-1
With E-1 in place but the first retiming cell, t1 - t0 fell to 132.6 ps. ref_p and ref_n were
47 ps apart at tt with E-1 as their load (scratch deck, older library), and E-1 passed that
skew on to E0, so tap 0 rose late against N0 falling. The drive is now matched (below).

### Tap buffers load one rail
The phase detector's buf_2 sits on tap0 and tap16 and nothing of the kind on n0 and n16. We
timed each tap's falling complement against its rising edge at vdd / 2 (scratch, tt, matched
drive, older library). Ring taps showed -6 ps, tap 0 -17.2 ps and tap 16 -11.2 ps. With a buf_2
and 3 fF on n0 and n16 these became -12.4 and -6.2 ps, and t1 - t0 rose from 144.5 to 150.1 ps.
The copies are in gt_line.

### Still open
The open-loop figures of this section are from the line before the element went to 6x and E-1 and
E0 were doubled; the locked figures of this design are in linearity (README).
- d16 is 3.4 ps over the mean at tt and 6.4 ps at ss_cold (combined models, t16 - t0 on T),
  against a budget of 3 ps for d16 - T/16. Tap 0 and tap 16 each carry one buf_2 input more than
  any ring tap. A buffer copy on both rails of every ring tap took d16 from +3.4 to -3.0 ps off
  the mean at tt (combined models, vctrl 0.837 V, t16 - t0 = 2500.3 ps), and from +5.6 to -1.2 ps
  with the older library, so the buffer is about 6 ps of it and the rest has the other sign. That
  costs 30 more buffers and about 4% more delay and is not in the design. Reaching the tap
  buffers through a series resistor, as the sense inputs are, would be the cheaper way to take
  the buffer out of it, but the buffers belong to gt_dll.
- t1 - t0 is 11.7 ps under the mean at tt and within 1 ps of it at ss_cold (combined models).
  E-1 sees fast logic edges and comes out with the opposite rail skew to a ring tap (older
  library, tt: early_p falls 8.6 ps after early_n rises, where ring taps show -6 ps), and E0
  carries part of that into tap 0 (-12.4 ps). The ring's own -6 ps probably comes from the
  unequal N and P starving currents of gt_bias and should shrink when those are matched.
- The early segment cost slow-end range on the first clamp (range at tt, -40 C found no slow-end
  edge). The range of this design is in "Tap 16 stops at the slow end" above.
- These are open-loop figures. linearity prints t16 - t15, the mean spacing and t16 - t0 - T at
  every corner, and judges d16 only with t16 - t0 within 10 ps of T, taking off the E-1 segment's
  share, 0.15 (t16 - t0 - T). To first order the ring's closing segment pulls tap 15 by as much as
  the E-1 segment pulls tap 16, so t16 - t15 may need no such share; the locked runs at trimmed
  codes will tell.

## Reference drive into E-1 (gt_enable_retime)
The enable retiming is unchanged: four dfrtn flops on the falling edge of ref_clk, an and4 for
en_int and the nand2_2 that gates ref_clk. Its output (gated) now splits into an inverter on the
ref_p side and an always-on pass gate on the ref_n side, followed by two stages of one inverter a
side. Each stage ends in a cross-coupled latch, and the second stage with its latch is twice the
first. A pass gate has to stay, because every static CMOS gate inverts, so no two chains of the
same gates and the same length can give a signal and its complement from one input. Latch 1
takes out the split's delay difference. A latched stage delays its rising output more than its
falling one when the PMOS is weak, and two scaled copies in a row cancel that to first order.

### Tries that missed 10 ps
All from scratch decks with the older ngspice corner library, the cell driving E-1, E0 and E1 on
gt_bias at vctrl 0.7 V, skew as the larger of the two 50% pairs.
- Latches of kit inv_1 at every stage: 62 ps at ss_cold, -40 C. The inv_1 PMOS is hvt and at
  1.62 V and -40 C both outputs sat low together on every edge.
- No latches, svt devices: 40 ps on the falling pair at ss_cold, -40 C. The pass gate and the
  inverter beside it do not slow alike at 1.62 V and -40 C.
- svt latched stages: under 2 ps at tt, at ff_hot and -40 C and at ss_cold and 85 C, but 22 ps at
  ss_cold and -40 C, where svt PMOS is weakest against NMOS.
- lvt PMOS (least length 0.35 um) at 4x NMOS: 18 ps at ss_cold, 85 C, now with rising edges early.
  Scaling every PMOS down by a quarter put the -40 and 85 C results on either side of zero.

### Results
ref_drive loads ref_p and ref_n with the whole gt_line on gt_bias, and en_int with the phase
detector's clear and hold inputs. With E-1 doubled the cell's own stages read 13.09 ps at ss_cold,
-40 C; stage 1, latch 1, stage 2 and latch 2 are now twice their earlier widths (9.78 ps at ss_cold,
-40 C), and stage 2's PMOS 5% wider again (14.78 ps at ss_cold, 85 C with it 17% wider). Schematic,
`signoff sim signoff/gratingtap.toml ref_drive` on a copy of the working tree of this design, limit
10 ps:

| Corner | -40 C | 85 C |
|---|---|---|
| tt | 1.37 ps | 8.18 ps |
| ss_cold | 6.81 ps | 8.29 ps |
| ff_hot | 3.03 ps | 7.05 ps |

Each run took 1.3 to 1.8 minutes alone, so the bench adds about 10 CPU-minutes at three corners.

## Netlist as it stands

spice/gt_line.spice with the cells gt_delay_cell, gt_sense_inv and gt_sense_dummy. Every element is
the same cell, so E-1, E0 and E17 are drawn as ring elements, E-1 and E0 twice each.

| Part | Devices | Size (W/L um) | Why |
|---|---|---|---|
| Starving pmos | MSPp, MSPn | 108/0.25, 12 fingers | 6x the vbp diode: slow-end current about six string segments' at ff_hot, -40 C; vbp's gate load sets its pole (bias-poles.md) |
| Starving nmos | MSNp, MSNn | 36/0.25, 12 fingers | as the pmos, at its current density |
| Switching devices | MWPp, MWPn / MWNp, MWNn | 9/0.15 / 4.5/0.15 | scaled with the starving pair; the starving pair sets the delay |
| Latch starving pair | MSLP / MSLN | 13.5/0.25 / 4.5/0.25 | an eighth of the element, so the latch never holds a tap |
| Latch | MLP1, MLP2, MLN1, MLN2 | 0.63/0.15 | weak, keeps the rails complementary |
| Tap load | CLp, CLn | MIM 2.45 x 2.45 | scaled with the element, so the delay stays and the strings weigh less; tracks the clamp's MIM packets |
| E-1, E0 | two cells each (m=2) | as the element | the closing segment's pull on tap 0 halved (above) |
| Tap 0 load | MIM on tap0 and n0 | 3.9 x 3.9 | E0's doubled current sees about twice a ring tap's load, so tap 0 keeps a ring tap's slope |
| String resistors | 144 res_high_po | 0.35/20 | 4R about 76 k at ff_hot |
| Sense series resistors | tap / first / third node | 0.35/45.6, 0.35/11.8, 0.35/12.85 | lag matched to the middle node with the 0.84/0.25 sense nfet, pattern within 0.007 LSB at tt |
| Sense inverter | MN / MP | 0.84/0.25 / 0.42/0.15 | the nfet sets the threshold's spread, about 15 mV |
| Sense dummies | falling string, early segment, E17's far ends | the sense inverter's gates | every string node carries the same load; no output stage to drive |
| Tap buffer copies | buf_2 and 3 fF on n0 and n16 | kit cell | both rails of E0 and E16 loaded as the detector loads tap0 and tap16 |

Under the kit's mismatch models the locked DLL's ten samples read a mean peak INL of 0.529 LSB (0.402
to 0.695, peak DNL 0.358 to 0.633; CI run of commit 9e5420c) against 0.8. Open before the drawing:
the tap buffers of gt_dll (kit buf_2), which add a lock-point error of 15.7 ps sigma under mismatch,
and vbp's pole, which the larger gate area moved to 25.3 MHz at tt, 85 C (bias-poles.md). The
line's slow end rests on gt_clamp_ref's supply share at ff (above).
