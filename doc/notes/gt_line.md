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
