# Enable retiming sequence

Four negative-edge kit flops (dfrtn_1, reset tied off) shift enable on the falling edge of ref_clk, and an and4 of the four outputs gives en_int. ref_clk NAND en_int is then split into ref_p and ref_n (see below).

In the scratch deck ret (enable rising at 4.3 ns, a low glitch of one sample at 21.6 ns, falling at 40.2 ns, 8 fF on each output) en_int rose 0.36 ns after the fourth falling edge that saw enable high and fell 0.32 ns after the first falling edge that saw it low at tt (0.62 ns and 0.55 ns at ss_cold). Both moves land while ref_clk is low, at least 0.6 ns before the next rising edge, and en_int stayed low for exactly four periods around the glitch.

## Skew between ref_p and ref_n

In the first cell ref_p came from the NAND through an inverter and ref_n through an always-on pass gate, and the two did not track on both edges. At tt ref_p rose 58 ps after ref_n fell and fell 7 ps after ref_n rose (142 ps and -45 ps at ss_cold).

The split is now followed by two inverter stages a side, each closed by a cross-coupled latch, which take out the split's difference. The tries and the ref_drive figures (6.2 ps at worst against 10 ps) are in gt_line.md.

## Idle count for the pump

A line that starts from rest runs its first edges early (tap 16 65, 50 and 13 ps early at tt with
vctrl held, settled after about seven periods, conversion-start.md), and its bias nodes are kicked
when it starts. A loop that integrates those edges overshoots by 20 to 30 ps and takes tens of
periods to come back. So the pump moves no charge for the first 16 reference periods after the line
starts, while the phase detector runs and pairs its edges as usual.

The count is a four-bit ripple counter of dfrbp_1 flops (x7 to x10) on ref_clk's rising edge, cleared
while en_int is low. q3 falls on the 16th rising edge after en_int, which is the 16th edge the line
launches, and its complement clocks the run flop x11 (D tied high, cleared by en_int). Once run is
set, the and2 x12 holds the counter cleared, so it stops toggling. The phase detector gates its two
output drivers with run: a wide series nmos (M40, M42, 28 um against the driver's 7 um) and a 1 um
pmos pull-up hold upb and dnb high, so both pump legs stay on vrep. Both sides get the same gate, so
UP and DN keep the same number of stages and matched edges.

Sixteen periods was chosen as twice the seven periods in which tap 16's early edges settled at tt
with vctrl held (conversion-start.md), so the run flop sets at about 55 ns in a bench that raises
enable at 5.4 ns (line starting at 16 ns).

The conversion runs with the idle count showed a slower start than that. With vctrl at the lock
point and the pump idle, t16 - t0 - T went from +38 ps in the fourth period to +5.7 ps in the
sixteenth at tt, and from +35 to -5.0 ps at ss_cold, falling by about 12% a period
(`signoff sim signoff/gratingtap.toml conversion`, tt on a tree between commits 0bcd22b and
c22ee2d, ss_cold and ff_hot on the tree of commit 23e85cc, schematic, code 8). Most of it was the
benches' start of the clamp reference: started from na's average, ng rose by about 4 mV in the
first 10 ns and came back over the next 45 ns, about 4% more clamp current over the idle
periods. The generated lock point now starts na on its ramp between packets and nc at ng
(gt_clamp_ref.md), and ng stays within 0.3 mV (tt) and 0.8 mV (ss_cold) of its settled value. In
loop_step with that start (`signoff sim signoff/gratingtap.toml loop_step`, tree of commit
7c6be2b with the clamp start and the bench's ideal reference selection, 35 x 35 um filter), the
error in the sixteenth period stood 0.0 ps (tt), 0.1 ps (ss_cold) and 2.1 ps (ff_hot) from the
lock point the loop then held. Between 32 ns and the sixteenth period (54 ns) it still moved by
at most 2.5, 7.3 and 4.2 ps, the slow part of the line's own start at ss_cold, and that is over
within the idle count at every corner.
