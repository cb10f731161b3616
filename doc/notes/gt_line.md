# gt_line and gt_delay_cell: failures and fixes

These were found with open-loop line decks in a scratch folder (plain ngspice, the kit's combined
models, the reference clock through kit buffers, an ideal current into a diode pair as a bench-only
bias). The decks are not in the repository; the figures below name the corner and starving current
of the run.

## Strings stronger than the elements
The first line had about 1.5 k per string resistor and a 100 uA starved element. It never
propagated (tt, 100 uA): a switching tap sees its two string neighbours at the opposite rail and
the strings sourced about 600 uA into it. We raised the string resistors to 10.7 k (W 0.35, L 9.75)
and sized the elements so that the starving current stays above the string current at the
slow end.

## Unstarved latch
With 0.42/0.5 latch inverters on the supply rails the cross-coupled pair was stronger than the
starving current at 70 uA and held the taps. The latch now runs from its own starving pair on
vbp and vbn at an eighth of the element's width, so it keeps the ratio at every current.

## Intermediate nodes lag the taps
The string nodes between taps are RC-loaded by the sense inputs and lagged the taps by 44, 71 and
51 ps at 10.7 k (tt, 150 uA), which is a 4-bin DNL pattern of about +-0.9 LSB. Each tap and the
first and third node of every interval now reach their sense inverter through a res_high_po
(L 26.3, 6.6 and 8.6 um at W 0.35) that matches the lag of the middle node. The pattern is
-0.07, +0.03, +0.02, +0.02 LSB at tt, 160 uA, and +-0.07 LSB at 110 uA. The values were first
found with ideal resistors; the poly resistors add their own distributed capacitance (35 k of
poly gave 102 ps into 2 fF against 67 ps for an ideal resistor), so they were retuned as poly.

## Fast end too slow at ss, 1.62 V, -40 C
With 24/8 um starving devices the line reached only 0.86 T at 500 uA at ss, -40 C, against the
0.85 T limit. The starving devices are now 48 and 16 um (8 fingers), which gives 0.61 T at 600 uA
in the same run.

## Still open
- With the poly sense resistors the 4-bin pattern stays within +-0.13 LSB at ss, 1.62 V, -40 C
  (200 and 250 uA) and at ff, 1.98 V, -40 C (120 and 150 uA), open-loop runs of the final line.
  The wrap bins are set by the loop and were not measured here.
- Below about 75 to 80 uA per element the line does not sustain its waves: the tap ramp takes
  close to half a period at that current and the next edge arrives before the swing completes.
  This sets how low the slow-end clamp may go (see gt_bias.md).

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
repository). The retiming cell takes ref_clk from a buf_4 behind 200 ohm, the line runs on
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
- The early segment costs slow-end range. Away from lock it joins two nodes that are far out of
  phase, and at the slow end the element has little current to spare. `signoff sim
  signoff/gratingtap.toml range --corner tt` (schematic) now finds no slow-end edges at -40 C,
  where the same deck with the line as it was gives 1.446 T (scratch rerun), and `--corner
  ff_hot` finds none at 85 C (1.201 T at -40 C), where the CI run of commit 390af1c had figures.
  In the range deck at tt and -40 C with vctrl set by hand (scratch), the line runs at 1.372 T
  (vctrl 1.1 V) and stalls from vctrl 1.2 V up, while the same line without the early segment
  runs at 1.494 T at vctrl = vdd. The slow-end clamp must then stay under about 1.35 T at every
  corner, which is inside the 1.2 to 1.8 T window but leaves little room.
- These are open-loop figures. d16 is to be judged in the locked loop, with t16 - t0 within
  1 ps of T, by the linearity bench.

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
detector's clear and hold inputs. Schematic, `signoff sim signoff/gratingtap.toml ref_drive
--corner CORNER`, limit 10 ps:

| Corner | -40 C | 85 C |
|---|---|---|
| tt | 1.51 ps | 5.50 ps |
| ss_cold | 5.68 ps | 6.14 ps |
| ff_hot | 0.45 ps | 3.91 ps |

Each run took 1.3 to 1.8 minutes, so the bench adds about 10 CPU-minutes at three corners.
