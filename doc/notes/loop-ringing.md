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
| Filter | cap_mim_m3_1, 35 x 35 um: 2.45 pF typical, 2.73 pF high (ss_cold), 2.18 pF low (ff_hot) |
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
| tt | 2.12 | 0.166 | 2.45 | 0.124 | 7.9 | 65.4 / 38.7 | 152.2 / 72.6 | 78 |
| ss_cold | 2.58 | 0.176 | 2.73 | 0.144 | 9.2 | 83.8 / 50.9 | 244.7 / 114.3 | 79 |
| ff_hot | 3.37 | 0.247 | 2.18 | 0.330 | 21.0 | 65.3 / 45.9 | 153.2 / 94.2 | 62 |

Every corner sits in 0.1 to 0.25 except ff_hot, where the open line's K_dl is high. Both poles
stand at least three times above the crossover at tt and ss_cold (4.9 times at worst, vbp at tt, 85 C). At ff_hot
vbp stands only 2.2 times above it at 85 C and 3.1 times at -40 C, so ff_hot misses the
three-times floor at 85 C by the paper figures. The margin left there is still about 60 deg.

The measured loop answers more slowly than the paper beta. loop_step fits the decay from the
largest correction after a 1 LSB step, and gave 0.064 and 0.057 at tt and 0.116 and 0.120 at
ff_hot (late and early step, `signoff sim signoff/gratingtap.toml loop_step --corner tt,ff_hot`
on the tree of commit 23e85cc with four strings, the post script of commit a8448a6 rerun on its
output, schematic, code 8), with overshoots of 0.038 (tt) and 0.059 (ff_hot). The CI run's
figures are in the README. The line answers a step of vctrl over four to six cycles, the bias
path's two poles and the tap droop below, so the fitted figure is the closed loop's slow root
rather than beta itself.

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

At ss_cold the fit still fails. Before its first step the loop sits 23 ps short of T, where the
lock run settles 9.5 ps short and the pump's steady-train null at the lock vctrl lies at -9.0 ps
(charge linear in the lead from -32 to +24 ps, scratch copy of cp_trim at ss_cold). After each
step the loop answers by about 4.6 ps and then wanders by about 1 ps over the next 20 cycles
without settling (`signoff sim signoff/gratingtap.toml loop_step --corner ss_cold`, tree of
commit a8448a6). The loop reaches this point from above, the lock run from below, so something
in the loop holds a memory of the direction of its pull-in at ss_cold. Its cause is not found
yet, so loop_stability and loop_overshoot stay in signoff/pending for ss_cold.

## Mismatch samples do not settle

linearity_untrimmed was cut to 180 ns on the assumption of a loop gain near 0.2 at tt, which
takes a 25 mV start to within 0.2 ps in about 45 cycles. The loop's gain near lock turned out
to be about 0.07 (loop_step), and in the CI run of commit 8572d95 t16 - t0 still moved by 0.23
to 10.3 ps over the last 20 cycles of the ten samples, so none gave a figure. The nominal tt run
of linearity, at 250 ns, settled to 0.073 ps. Each sample also locks at its own vctrl, away
from the nominal lock point that the run starts 25 mV above, so its pull-in can be longer (the
samples' lock points were not read). A longer run, or a start nearer each sample's own lock, is
needed.
