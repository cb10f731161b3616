# gt_clamp_ref: slow-end clamp reference

The clamp reference gives the bias mirror a unit current that follows what sets a starved
element's delay, C V_trip / I, so that the slow end of the line stays at a similar number of
periods of ref_clk from corner to corner. Two MIM capacitors (CscA and CscB, 3.43 x 3.43 um
each) take turns: each one is charged to V(na) for one half of ref_clk and emptied to vss for
the other half, so together they draw I = f (CscA + CscB) V(na) from na. MR1 is a copy of the
element's pull-down switch (W 2, L 0.15), and the loop of MR1, the follower MR2 and the
MR3/MR4 mirror holds V(na) at MR1's gate voltage at the loop current. MO copies the current
1:1 into the input diode (MKD) of gt_bias. The clocks p1 and p2 come from ref_clk through a
NOR latch with two gates of non-overlap, so na is never shorted to vss.

| Pin | Dir | Description |
|---|---|---|
| ref_clk | in | 400 MHz reference; must run before enable (see below) |
| iclamp | out | unit current, sourced into gt_bias |
| vdd, vss | supply | |

## Filtering and loop

The reference has two poles of its own, outside the DLL loop: Cf (0.6 pF) at na and Rf with
Cg (about 11 k and 0.8 pF, near 10 ns) at the output mirror's gate ng. Because the two
capacitors alternate, na sees half a packet twice per period, which halves the step and
doubles the ripple frequency ahead of Rf and Cg.

The loop through MR2 and MR1 has two slow nodes, na and nb. Its damping term is
gm2 (Cb - Cf), so it only settles while the capacitance at nb exceeds that at na. Cb is
1.8 pF, three times Cf.

Output current and ripple, from scratch decks of the built cell alone (ref_clk through a kit
buf_2, iclamp into an nfet L 2 diode), averaged over 1.0 to 1.2 us:

| Corner | Temp | iclamp (uA) | Ripple, pp |
|---|---|---|---|
| ss_cold | -40 C | 20.3 | 0.15% |
| ss_cold | 85 C | 21.6 | 0.08% |
| tt | -40 C | 19.5 | 0.19% |
| tt | 85 C | 18.7 | 0.10% |
| ff_hot | -40 C | 16.5 | 0.20% |
| ff_hot | 85 C | 15.7 | 0.11% |

## Start-up and the benches' initial conditions

The loop is self-biased. MT1 to MT3 pull nc down until na rises, and startup shows the
whole bias settling from a supply ramp. Block benches that cannot afford a microsecond of
ref_clk start na, nb and ng from .ic at the value midway between -40 and 85 C for each
process, and raise enable 80 ns after ref_clk starts:

| Process | na (V) | nb (V) | ng (V) |
|---|---|---|---|
| tt | 0.75 | 1.36 | vdd - 0.61 |
| ss | 0.78 | 1.445 | vdd - 0.705 |
| ff | 0.705 | 1.27 | vdd - 0.51 |

From these the output is within 2.2% of its settled value 80 ns later at every corner and
temperature above, and within 5.8% after 60 ns (ss_cold at 85 C is the slowest). A bench that
raises enable 60 ns after ref_clk therefore sees the clamp a few percent off.

The benches that begin in lock (lock_min_delay, lock_max_delay, linearity, loop_step, conversion,
ref_drive, bias_ac) start the reference from bench/lib/lock_point.spice instead, made by `make
lock-point` from the settled lock_min_delay runs. There na is not a level: each capacitor takes a
packet of about 17 fC from it at each edge of ref_clk (about 25 mV on Cf), and the loop current
ramps it back up between packets. The operating point at t = 0 has ref_clk low and one capacitor
already on na, and the first packet comes at ref_clk's first rising edge, 1.3 ns in at tt and 1.7
ns at ss_cold, later than a steady period brings it after its falling edge. Started from na's
average over a period, with the ramp longer than a steady one, na stood 13 mV over its steady value
by the first edge, nc moved by 12 mV, and ng rose by 4.4 mV and settled back over about 45 ns (tt,
scratch deck below; 3.7 mV in the lock_min_delay run, about 4% of the clamp current during the
pump's idle periods, the slow start noted in retime-sequence.md). The fix is in the generator: na
starts where the ramp between packets, fitted on the folded waveform of the last ten periods,
stands at the period's start, as if the falling edge's packet had come at t = 0, and nc starts at
ng, since Rf carries no current when settled. In a transient of the reference with gt_bias and the
line's gates at rest as load, vctrl held at lock (scratch deck, `signoff sim`, tree of commit
7c6be2b, schematic), ng stayed within 0.3 mV of its settled value from t = 0 at tt and within 0.8
mV at ss_cold with the generated start (na 18 mV under its average at tt, 23 mV at ss_cold, nc at
ng), against 4.4 mV at tt with the average; started at na's instantaneous value at the period's
start, 7 mV over the average, it moved by 5.8 mV at tt.

## Slow end at tt, 85 C

With E-1 and its segment to tap 16 in the line, `signoff sim signoff/gratingtap.toml range
--corner tt,ss_cold,ff_hot` (schematic) gave a slow end of 1.1986 T at tt, 85 C, under the
1.2 T limit, with CscA and CscB at 3.5 x 3.5 um. The segment is mis-phased away from lock and
loads the line at the slow end. Both capacitors are now 3.43 x 3.43 um, about 3.5% less
current, which lengthens the slow end by about as much at every corner. The current and ripple
table above was taken at 3.5 um.

## Tracking and the DLL's lock point

With the steering-pair bias the line's lock point moves across the control window from corner
to corner, and the clamp's tracking sets how far. In clamp units, each of gt_bias's diodes needs
about 2.7 units for 1.0 T at tt, 27 C, 3.9 at ss_cold, -40 C and 3.1 at ff_hot, 85 C (scratch
runs of the line with vctrl at vdd and the unit current swept, doc/notes/gt_bias.md). The
ss_cold, -40 C figure is the odd one and comes from the reference being out of regulation there
(doc/notes/gt_bias.md). Lock then lands at 0.36 of the window at ss_cold, -40 C against 0.61 at
tt, 27 C. A reference that regulates at 1.62 V, -40 C would bring the three closer together.
