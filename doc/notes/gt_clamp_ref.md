# gt_clamp_ref: slow-end clamp reference

The clamp reference gives the bias mirror a unit current that follows what sets a starved
element's delay, C V_trip / I, so that the slow end of the line stays at a similar number of
periods of ref_clk from corner to corner. Two MIM capacitors (CscA and CscB, 3.25 x 3.25 um
each) take turns: each one is charged to V(na) for one half of ref_clk and emptied to vss for
the other half, so together they draw I = f (CscA + CscB) V(na) from na. MR1 is a copy of the
element's pull-down switch (W 2, L 0.15), and the loop of MR1, the follower MR2 and the
MR3/MR4 mirror holds V(na) at MR1's gate voltage at the loop current. MO copies the current
1:1 into the input diode (MKD) of gt_bias. A supply share, RV from vdd into iclamp, adds a current that
grows with vdd and falls with the poly resistance (below, "Supply share"). The clocks p1 and p2 come from ref_clk through a
NOR latch with two gates of non-overlap, so na is never shorted to vss.

| Pin | Dir | Description |
|---|---|---|
| ref_clk | in | 400 MHz reference; must run for 60 ns before enable (clock-stopped detector, below) |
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

## Clock-stopped detector

With ref_clk stopped the packets stop, na keeps no load, and the loop falls to a few microamps
with nb near ground. When the clock starts again the loop has to recharge Cb (1.8 pF) by more
than a volt from the weak start-up, so the reference took over 100 ns to come back and rang on
the way: 60 ns after ref_clk's first edge, the lead that the pin table allows, its current stood
35% under its final value at ss_cold, -40 C and 80% under at ss_cold, 85 C, and 48% over at
ff_hot, -40 C. The line then started at up to 3.9 T and the lock from the maximum-delay end failed
(lock-from-max-delay.md).

A small switched capacitor (Cd, as a packet capacitor) empties the node idle every period, while
MDP (W 0.42, L 20) pulls it up by about a microamp. While ref_clk runs, idle sits under 0.2 V; with
ref_clk stopped at either level it rises to vdd within a few tens of nanoseconds. Two kit inverters
square it into stop, and MOFF (W 0.42, L 1.5) then loads na in place of the packets. The loop keeps
running at one to four times its running current, so nb stays up, and after a restart the current
settles from above within a few periods of the reference's own poles. The line therefore never
starts slower than its clamped end.

Clamp current 60 ns after ref_clk's first edge, from the clock-off operating point, against its
average over 380 to 420 ns (scratch deck, packet capacitors at 3.43 um: the cell with gt_bias and the resting line's starving
gates as load, vctrl at vdd, ref_clk from a buf_4, `signoff sim` at each corner and temperature,
schematic):

| Corner | Temp | Before the detector | With the detector | Running current (uA) |
|---|---|---|---|---|
| tt | -40 C | +20.2% | +2.3% | 18.80 |
| tt | 85 C | -47.7% | +1.7% | 18.02 |
| ss_cold | -40 C | -34.5% | +2.0% | 19.56 |
| ss_cold | 85 C | -79.6% | -0.5% | 20.85 |
| ff_hot | -40 C | +47.9% | +2.5% | 15.90 |
| ff_hot | 85 C | +11.8% | +2.9% | 15.11 |

The running current moved by 0.6% at most with the detector in place (19.68 to 19.56 uA at
ss_cold, -40 C), from the extra load on p1 and p2. MD1 and MD2 are minimum size for that reason,
and MDP is long enough that idle stays low while running; at L 8 it sat at 0.44 V at ff_hot, -40
C and MOFF leaked into na.

## Benches' initial conditions

The lock benches and range start the reference from its clock-off operating point (no .ic) and
raise enable 60 ns (lock benches) or 81 ns (range) after ref_clk's first edge.

The benches that begin in lock (linearity, loop_step, conversion, ref_drive, bias_ac) start the
reference from bench/lib/lock_point.spice instead, made by `make lock-point` from the settled
lock_min_delay runs, with idle at 0 V so that the detector starts cleared. There na is not a level: each capacitor takes a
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

The packet capacitors set the slow end's current, so they are sized with the line. On the line with
E-1's segment and the earlier 4x element, 3.5 um gave 1.1986 T at tt, 85 C, under the 1.2 T limit,
and 3.43 um was taken. With the element at 6x and its load scaled with it (gt_line.md), 3.43 um gave
1.131 T at tt, 85 C and 1.196 T at ss_cold, 85 C (scratch copy of range, minimum sense inverters),
so both capacitors are now 3.25 x 3.25 um, about 10% less current. The current and ripple table
above was taken at 3.5 um; the current scales with the capacitors' area.

## Tracking and the DLL's lock point

With the steering-pair bias the line's lock point moves across the control window from corner
to corner, and the clamp's tracking sets how far. In clamp units, each of gt_bias's diodes needs
about 2.7 units for 1.0 T at tt, 27 C, 3.9 at ss_cold, -40 C and 3.1 at ff_hot, 85 C (scratch
runs of the line with vctrl at vdd and the unit current swept, doc/notes/gt_bias.md). The
ss_cold, -40 C figure is the odd one and comes from the reference being out of regulation there
(doc/notes/gt_bias.md). Lock then lands at 0.36 of the window at ss_cold, -40 C against 0.61 at
tt, 27 C. A reference that regulates at 1.62 V, -40 C would bring the three closer together.

## Supply share

The element's slow-end current has to stay several times the drag of the string segments that join
it to out-of-phase neighbours, vdd / 4R each. The switched-capacitor current follows C V_trip / I
and not vdd / R, so at ff with low passives the ratio is the smallest, and there the line held at
vdd drifted from wave to wave until tap 16 stopped (gt_line.md, "Tap 16 stops at the slow end").
RV (res_xhigh_po, W 0.35, L 240, about 1.4 Mohm) feeds iclamp from vdd with (vdd - V(iclamp)) / RV:
it grows with vdd, falls with the poly resistance as the strings' drag does, and hardly moves with
temperature. DC operating point of RV into MKD with the clamp's running current (kit models, uA):

| Corner | 1.62 V, -40 / 85 C | 1.8 V | 1.98 V |
|---|---|---|---|
| tt | 0.44 / 0.45 | 0.54 / 0.55 | 0.64 / 0.65 |
| ss, high passives | 0.37 / 0.38 | 0.46 / 0.46 | 0.54 / 0.55 |
| ff, low passives | 0.54 / 0.56 | 0.66 / 0.68 | 0.78 / 0.79 |

The window is narrow at both ends. At ss, 1.98 V, 85 C the line reads 1.235 T with no share, and
each microamp takes about 0.05 T off; at ff, 1.62 V, -40 C a share of 0.15 uA let tap 16 stop. The
share is therefore set by a resistor alone, which keeps the most of it at low supply. slow_end,
range and range_soft, schematic with the kit cells extracted (CI run of commit 87105d7):

| Point | Slow end | Edges lost |
|---|---|---|
| ss, 1.98 V, 85 C and -40 C (slow_end) | 1.2053 and 1.2500 T | 0 |
| ss, 1.62 V, 85 C and -40 C (range) | 1.3049 and 1.5717 T | 0 |
| tt, 1.62 V, 85 C and -40 C (slow_end) | 1.3094 and 1.4976 T | 0 |
| tt, 1.8 V, 85 C and -40 C (range) | 1.2873 and 1.3727 T | 0 |
| tt, 1.98 V, 85 C and -40 C (slow_end) | 1.3308 and 1.3158 T | 0 |
| ff, 1.62 V, 85 C and -40 C (slow_end) | 1.3734 and 1.3832 T | 0 |
| ff, 1.98 V, 85 C and -40 C (range) | 1.4707 and 1.3132 T | 0 |
| ff, 1.98 V, 85 C and -40 C (range_soft) | 1.5653 and 1.4310 T | 0 |

At L 220, without the phase loads' D-pin wiring, ss, 1.98 V, 85 C read 1.2036 T, ff, 1.62 V, -40 C
1.3964 T, ff, 1.98 V, -40 C 1.327 T and range_soft at ff_hot, -40 C 1.431 T (`signoff sim`).

### Earlier shares

- MV (pfet_01v8_lvt, W 0.42, L 1, as a diode) in series with RV at L 25: 2.2 and 2.8 uA at ff,
  1.98 V, 0.87 and 1.44 uA at tt, 1.8 V, 0.11 and 0.49 uA at ss, 1.62 V (-40 and 85 C). The
  diode's drop falls in the heat, so ss, 1.98 V, 85 C got 1.44 uA and read 1.166 T (a copy of slow_end,
  `signoff sim`, tree of commit a9e6564), where range, which runs each corner at its own supply,
  never looked.
- MV at L 8 (0.37 uA at ss, 1.98 V, 85 C; 0.15 uA at ff, 1.62 V, -40 C): 1.2146 T at ss, 1.98 V,
  85 C, but ff, 1.62 V, -40 C lost 87 of 103 edges once the kit cells were simulated from their
  extracted layouts (on the kit's plain netlists it had held at 1.295 T). A diode takes the share
  away at low supply, where ff still needs it; 0.7 uA more from an ideal source held the line there
  at 1.416 T.
