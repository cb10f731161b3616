# The DLL loop

The loop is first order and sampled once a period. The detector compares fb edge k with ref edge
k+1, the pump moves a charge G x lead into the filter, and the bias turns the new vctrl into a
new line delay. The per-cycle gain is beta = K_dl G / C_lf, less the E-1 segment's share
(1 - 2a) / (1 - a), about 0.86 at a = 0.12. An error then decays as (1 - beta)^n, and the loop
crosses over at beta f_ref / 2 pi. A sampled integrator lags by 90 deg plus beta / 2 rad at
crossover, so the phase margin is what the bias path leaves of the remaining 90 deg.

The design as it stands:

| Part | Value |
|---|---|
| Filter | cap_mim_m3_1, 30 x 30 um: 1.80 pF typical, 2.01 pF high (ss_cold), 1.60 pF low (ff_hot) |
| vbp diode | MDP at four times its first current, fed 1:1 from MVD at four units (node cn) |
| vbn diode | MDN at three times its first current, with the N-side pairs scaled to match |
| Tap string | MO4 at eight units into RT1 to RT3, eight strings in parallel |
| Start | pump idle for the line's first 16 periods (retime-sequence.md) |

## On paper

K_dl is from open lines at the lock vctrl plus and minus 15 mV (scratch copy of the range deck,
eighth edge after enable, `signoff sim` at each corner, schematic). G is the slope of the charge
per cycle against the lead of a steady 400 MHz train at the lock vctrl, code 8, between -4 and
+4 ps around the null (scratch copy of cp_trim with vctrl held; tt, ss_cold and ff_hot at their own
temperature). The poles are the -3 dB points of bias_ac (bias-poles.md) on this design, and the
phase margin takes the 85 C poles, which are the slower. The lag is the mean of the vbp and vbn
lags at the crossover, from atan(f_c / pole).

| Corner | K_dl (ns/V) | G (fC/ps) | C_lf (pF) | beta | f_c (MHz) | vbp pole, -40 / 85 C (MHz) | vbn pole, -40 / 85 C (MHz) | Phase margin (deg) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.12 | 0.166 | 1.80 | 0.169 | 10.7 | 65.4 / 38.7 | 152.2 / 72.6 | 73 |
| ss_cold | 2.58 | 0.176 | 2.01 | 0.196 | 12.5 | 83.8 / 50.9 | 244.7 / 114.3 | 74 |
| ff_hot | 3.37 | 0.247 | 1.60 | 0.450 | 28.6 | 65.3 / 45.9 | 153.2 / 94.2 | 53 |

K_dl, G and the poles were measured with the 35 x 35 um filter, which does not enter them; C_lf
is the MIM's 2.0 fF/um2 on 900 um2 at each corner's capacitor corner. tt and ss_cold sit in 0.1
to 0.25, and both poles stand at least three times above their crossover there (3.6 times at
worst, vbp at tt, 85 C). ff_hot does not: its open line's K_dl is high, and vbp stands only 1.6
times above the crossover at 85 C and 2.3 times at -40 C, so ff_hot misses the three-times floor
by the paper figures; the margin left there is about 53 deg.

The filter went from 35 x 35 to 30 x 30 um because the measured loop fell under the specification's
0.05 a cycle at tt once loop_step's reference had the other benches' duty cycle (below): 0.0472 and
0.0492 at tt, 0.0519 and 0.0560 at ss_cold, 0.1237 and 0.1290 at ff_hot, with overshoots of 0.046,
0.033 and 0.064 (`signoff sim signoff/gratingtap.toml loop_step`, tree of commit 7c6be2b with the
clamp start of gt_clamp_ref.md and the bench's ideal selection, schematic, code 8). The measured
figures stand at about 0.38 of the paper beta at every corner, so the smaller filter was sized for
0.065 at tt: 1225 / 900 = 1.36 times the gain. It gave 0.0701 and 0.0681 at tt and 0.1828 and
0.1400 at ff_hot, with overshoots of 0.052 and 0.050 (same command at tt and ff_hot, one corner a
run, on this filter). At ss_cold it gave 0.0510 and 0.0564, with an overshoot of 0.035, no faster
than 0.0519 and 0.0560 on the larger filter (same command at ss_cold).

That is a feature of the fit more than of the loop. The answer to a step is S-shaped: the
correction builds over four to five cycles to its peak, stays near it for a cycle and only then
falls. loop_gain.py fits one exponential with a free baseline from the peak, and the flat start
pulls its ratio towards 1. At ss_cold on this filter the tail after the late step falls by a
ratio of 0.77 to 0.80 a cycle from 154 to 167 ns (0.98, 0.78, 0.61, 0.48, 0.37 and 0.29 ps from
the level before the step), about the paper beta of 0.196, where the fit reads 0.949 (gain 0.051).
The level before the step was itself still creeping by 0.02 ps a cycle, which the free baseline
also absorbs. The row's figure is therefore the conservative one; a fit with both roots of the
lagged loop was not written.

The line answers a step of vctrl over four to six cycles, through the bias path's two poles and
the tap droop below, which is the lag that the S-shape shows. On the 35 x 35 um filter with four
strings, loop_step read 0.064 and 0.057 at tt and 0.116 and 0.120 at ff_hot (tree of commit
23e85cc, through the kit mux chain).

## Slow settling through the tap string

After the fix above of the ringing, the lock runs still crept after their pull-in: at tt the
error went from +2.4 to -2.2 ps over the last 40 cycles and at ss_cold from -7.6 to -8.3 ps
(`make lock-point` on the tree of commit 0bcd22b with the 4x and 3x diodes, schematic, code 8).
The pump was not the cause. Under a steady train at the lock vctrl its charge was linear in the
lead from -8 to +8 ps at tt, 0.166 fC/ps with the null at -1.5 ps, and the replica buffer came
back within 0.1 mV 35 ns after a vctrl ramp stopped (scratch decks of cp_trim and pump_buffer).

The cause was the steering pairs' reference taps t1 to t3. Each pair's source node follows
vctrl, and the gate-source capacitance of the pair's other half kicks the tap, which then
relaxes through the string. At the first string current t1 saw about 25 kohm and 1.6 pF
(41 ns) and t2 41 kohm and 1.5 pF (61 ns). In a transient of gt_bias alone with the starving
gates at rest as load (tt, 27 C, vctrl stepped by 10 mV), 6% of vbp's answer and 10% of vbn's
came with a time constant of about 25 ns. A loop of beta 0.15 chases such a tail for tens of
cycles, which is the creep. Four strings in parallel with four times the current put 99% of the
answer within 20 ns. The larger P-side pairs then added gate area on the taps, and eight strings
in parallel keep it at 99.4% within 20 ns for vbp and 99.6% for vbn. The extra 130 uA costs
about 0.25 mW. The tap voltages do not move, because current and resistance scale together.

The second circuit had the first string current and the 41 and 61 ns taps, and its ss_cold lock
run crept from -1.4 to -9.8 ps over 15 periods after its pull-in, which fits this tail. That
circuit was not rerun to show it.

## Superseded

- 25 x 25 um filter, diodes at their first current (CI run of commit b473ceb): beta 0.46 at tt,
  vbp pole 16 MHz, the loop rang with a 45 to 60 ns period at ff_hot (-25, +14, -0.4, +5 ps).
- 35 x 35 um filter, vbp diode at three times and vbn at twice its current (commit 3e3c04b):
  +4.6 to +7.3 ps after the late step at ff_hot, but conversion_typical was refused 11.0 ps from
  lock at its first start, because the line's start kick was still integrated. The idle count
  now holds the pump off through that kick.
- cn at four units (MVD mult 4 with the P-side pairs four times wider, commit c22ee2d): the
  lag at 16 MHz fell by 2 to 3 deg at every corner, but at 85 C the -3 dB point fell to 34.5,
  41.9 and 38.9 MHz, because the wider pairs load the taps. Kept, with eight strings.

## loop_step on the present loop

The first runs of loop_step with the idle count put the first step 10 cycles after the pump
started (80 ns). The loop was still moving by about 1 ps a cycle from its start at the lock
point, and the fit of both steps failed at tt and ff_hot (`signoff sim ... loop_step --corner
tt,ff_hot`, a tree between commits 0bcd22b and c22ee2d with the faster diodes and four strings). The steps now come at 118 and 168 ns
and the run ends at 218 ns.

The fit then still failed at tt, because the line answers a step over four to six cycles and the
fit took the baseline plus one exponential from the first cycle after the step. In the first of
those cycles the E-1 segment even pulls tap 16 a little towards the step. loop_gain.py now starts
the fit at the largest correction within eight cycles of the step, on the side away from the
step, and measures the overshoot from there (tests/test_loop_gain.py has a lagged answer with a
known ratio).

At ss_cold the fit failed: before its first step the loop sat 23 ps short of T, where the lock run
settles about 10 ps short, and after each step it wandered by about 1 ps over 20 cycles (`signoff
sim signoff/gratingtap.toml loop_step --corner ss_cold`, tree of commit a8448a6). The cause was the
bench's reference and not the loop. loop_step chose between its early and late copies with a kit
mux2_1 behind a buf_4, and a second buf_4 after it, and at ss_cold that chain stretched ref_clk's
high time to 1.61 ns (64% duty), against 1.32 ns through the one buf_4 of the other benches. The
line carries both edges of ref_clk, and with the falling edge later in the line the rising edge's
lock point moved. With the mux chain and the pump held off any step (scratch copy of loop_step at
ss_cold, tree of commit 7c6be2b with the clamp start below), the loop settled at -22.0 ps from the
lock point and from 25 mV above it alike, so the loop holds no memory of its pull-in. The bench now
selects between the two copies at the sources, ideally and while both are low, and ref_clk comes
through one buf_4 as in every other bench. With it the loop sat at -11.0 ps before its first step
at ss_cold, beside linearity's -10.9 ps, and the fit held at every corner (next section).

The reference's duty cycle thus moves the lock point by about 11 ps at ss_cold for a high time
of 1.61 against 1.32 ns (53%). That is about 1 ps for each percent of duty cycle, if the
dependence is linear, which was not measured. The specification names no duty cycle for ref_clk.

## Mismatch samples settle at 300 ns

linearity_untrimmed was cut to 180 ns on the assumption of a loop gain near 0.2 at tt, which takes
a 25 mV start to within 0.2 ps in about 45 cycles. In the CI run of commit 8572d95 none of the ten
samples settled: t16 - t0 still moved by 0.23 to 10.3 ps over their last 20 cycles. Each sample
locks at its own vctrl, and with the start 25 mV above the typical lock point their pull-ins ran
from 44 to 175 ps; near lock the loop takes about 10% of the error a cycle (sample 2 from 144 to
244 ns). At 280 ns every sample passed the post script's settle check, the slowest (sample 2)
moving 0.194 ps of the 0.2 allowed over its last 20 cycles, and the mean peak INL was 1.250 LSB
(0.970 to 1.685), with static phase errors of 3.1 to 44.1 ps (`signoff sim signoff/gratingtap.toml
linearity_untrimmed`, tree of commit 7c6be2b with the clamp start of gt_clamp_ref.md, the 35 x 35
um filter, schematic, code 8). The bench now stops at 300 ns, eight cycles more. In the CI run of
commit af5c8a7, on the 30 x 30 um filter, every sample moved by at most 0.014 ps over its last 20
cycles, and the mean peak INL read 1.250 LSB again. The peak INL over mismatch is the work of the
line's final netlist (design review C21 and C29).
