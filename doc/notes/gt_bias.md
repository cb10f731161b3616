# gt_bias: failures and fixes

## Start-up held the reference in a false state
With a W 1, L 0.5 start-up pull-down on nc, the mirror ran with na at 0.2 V and the start-up
never turned off (DC operating point, tt, 27 C). The start-up device stole the current that the
follower MR2 needed. MS3 is now W 0.42, L 10 (a few uA) and MS2 is W 2, so na reaches its
operating point and the start-up turns off at every corner.

## No headroom at 1.62 V
With pfet_01v8 mirror devices (about 1.3 V source-gate at 25 uA, L 1) the node nb sat at the
supply at ss, -40 C, and the reference lost regulation. The mirror is pfet_01v8_lvt and the
follower MR2 is a wide nfet_01v8_lvt (W 32, L 0.5), which leaves 0.23 V across MR3 at ss, 1.62 V,
-40 C (DC operating point).

## Start-up device model bin
An nfet_01v8 of W 0.42, L 20 stops ngspice at ss with a negative pclm in its model bin. MS3
uses L 10.

## Slow-end clamp against line stall
The clamp is one unit of the reference current (MO1) with RREF at 37 um, which gave the line
1.14 T at tt, 85 C in an open-loop scratch run. With the poly sense resistors added to gt_line
the line no longer propagates at the slow end at tt, 85 C and at ss_cold at either temperature:
the range bench of the CI run prints no max_delay_periods there, and lock_max_delay, which
starts from vctrl at vdd, reads 2.01 T at tt and 9.07 T at ss_cold because edges are lost in the
stalled line before the loop pulls it out. A smaller RREF (33 um, about 19 uA) with four units in
MO2 was tried in scratch runs afterwards; it is not in the design and not signed off yet.

## Still open
- The fast end is 0.36 T at ff, 1.98 V, -40 C and 0.40 T at 85 C (signoff sim range, ff_hot),
  under the 0.5 T that the plan aims for at ff. The limiter (MO2, 4x) is sized for 0.85 T at
  ss, 1.62 V, -40 C, and the reference gives its highest current at ff, so both ends cannot be
  met with one current.
- The delay gain is far from constant. At tt, 27 C the line gives 0.53, 0.64, 0.91, 1.22 and
  1.31 T at vctrl 0.3, 0.6, 0.9, 1.2 and 1.5 V (scratch deck on the built cell netlists, five
  lines in one run), so K_dl is about 0.15 T/V near the fast end, 1.0 T/V (2.5 ns/V) at lock
  near 1.0 V and 0.3 T/V near the slow end. The limiter flattens the low end and MC's
  threshold the high end.

## Second circuit: matched rails and a clamp that follows the period

The element's starving current is now the sum of two parts, each copied separately into the
vbn diode (MDN) and out of the vbp diode (MDP), so that no mirror sits between the two rails:

- The slow-end clamp, two units of the clamp reference's current (gt_clamp_ref, into MKD):
  MKN sources it into MDN and MKP sinks it from MDP.
- The control current from MCA and MCB (pfet_01v8_lvt, W 10, L 1, gate on vctrl), each
  limited to six units by its own pmos source (MLA, MLB). MCA feeds MDN directly, and MCB's
  current reaches MDP through the L 1 mirror MVD/MVP.

The element runs at four times the diode current, so the slow end is 8 units and the fast end
32 units of the reference. The pump's ibias still comes from the poly reference (MR1 to MR4,
RREF, MO3), which is unchanged, so the pump sees the same current as before at every corner.

| Pin | Dir | Description |
|---|---|---|
| vctrl | in | loop filter voltage; up means longer delay |
| iclamp | in | unit current from gt_clamp_ref, into the diode MKD |
| vbp, vbn | out | gates of the element's starving devices |
| ibias | out | about 18 uA into the pump's nmos diode |
| vdd, vss | supply | |

The new iclamp pin sits between vctrl and vbp. In gt_dll the bias needs a clamp reference on
ref_clk beside it:

    Xclamp ref_clk iclamp vdd vss gt_clamp_ref
    Xbias vctrl iclamp vbp vbn ibias vdd vss gt_bias

## Clamp reference relaxed into oscillation at ff_hot

The first gt_clamp_ref had a 1.8 pF capacitor at na and nothing at nb. In a scratch deck of
the reference alone at ff_hot it never settled: na swung 0.42 V and iclamp 8.7 uA peak to
peak around 13.6 uA. The loop through MR2 and MR1 has a damping term gm2 (Cnb - Cna), which
was negative. We moved most of the capacitance to nb (Cb, 1.8 pF, against Cf, 0.6 pF at na).
The same deck then settled at every corner with under 0.2% ripple.

## Reference out of regulation at ss, 1.62 V, -40 C

V(na) + VGS(MR2) + VSD(MR3) must fit under the supply. With W 8 lvt mirrors and a W 0.42
replica, nb sat at the rail at ss_cold and the current was set by MR2 alone (scratch deck of
the reference, V(na) 0.62 V instead of the replica's 0.8 V). The mirrors are now W 32, MR2 is
W 48 and the replica MR1 is W 2 (L 0.15), which runs it nearer threshold. That is enough at
every point except ss_cold at -40 C, where nb sits at 1.52 V and nc only 20 mV above na: MR2
and MR3 are both close to triode, MR1 carries 16 of the 20 uA, and the current is set by the
supply less MR4's source-gate voltage instead of by the replica. The range rows still hold
there, but the clamp does not track as designed at that point. Folding the loop (an nmos
mirror with a pmos follower) would take MR4 out of the stack under na. This is still open.

## Added tap load left a floor under the fast end at ss_cold

To move the slow end away from the strings we first put 18 fF of MIM on each output with the
W 2 and W 4 switches. In a scratch sweep at ss, 1.62 V, -40 C (ideal unit current into the
new gt_bias, line with phase loads) the line did not go under 0.84 T even at 1 mA, because the
switches then set the delay. With 9 fF and W 3 and W 6 switches the same sweep gave 0.71 T at
800 uA and 1.57 T at 160 uA.

## Range stalled with the clamp far from its settled point

The first range run of the new bias started the clamp reference at tt's values at every
corner and raised enable 60 ns later. At ss_cold, -40 C the clamp current was still low, the
fast end read 0.905 T and no edge reached tap 16 at the slow end (signoff sim range, ss_cold).
The reference now uses two alternating capacitors and a 10 ns output pole in place of a
single capacitor and a 37 ns pole, the bench takes its .ic from the process (values in
gt_clamp_ref.md) and enable rises 80 ns after ref_clk.

## Range of the line (schematic)

Every figure below comes from `signoff sim signoff/gratingtap.toml range --corner CORNER`
on the schematic, with vctrl held at each rail, the real gt_enable_retime, gt_clamp_ref and
gt_phase_load on every phase. The rows ask for at most 0.85 T at the fast end and 1.2 to 1.8 T
at the slow end.

| Corner | Temp | min_delay_periods | max_delay_periods |
|---|---|---|---|
| tt | -40 C | 0.539 | 1.334 |
| tt | 85 C | 0.528 | 1.234 |
| ss_cold | -40 C | 0.780 | 1.586 |
| ss_cold | 85 C | 0.715 | 1.287 |
| ff_hot | -40 C | 0.464 | 1.385 |
| ff_hot | 85 C | 0.465 | 1.429 |

Both rows hold everywhere, but with little room at the hot end (1.234 T at tt, 85 C). The
clamp current moves only 4% between -40 and 85 C at tt, so the slow end follows most of the
line's own temperature drift. The fast end at ff_hot is 0.46 T, under the 0.5 T we aim for, since the fast end is
a fixed multiple (four) of the slow-end current and the line's own floor falls faster than
that at ff.

Each opposing string segment draws about vdd / 4R. The slow-end element current is 8 units,
so it is about 3.9 times the string current at tt, 5 times at ss_cold and only 2.6 times at
ff_hot (about 130 uA against 51 uA). A scratch sweep of the final line at ff_hot, 85 C (ideal
unit current into gt_bias) stalled at 13 uA a unit and ran at 16 uA (1.42 T), against the
clamp's 15.7 uA there, so the stall margin at ff_hot is small. The quarter rule is not met at
ff_hot and tt. A longer 4R would help but also slows the interpolation, and was not tried.

## Rail balance

The P/N figure is the ratio of one element's MSP and MSN currents with both drains held at
vdd / 2 and vctrl at vdd (DC scratch deck of the built gt_bias, unit current from a source set
to the clamp reference's output at that point). The first circuit and element gave 0.82 at ss_cold,
-40 C in the same kind of deck.

| Corner | Temp | MSP (uA) | MSN (uA) | P/N |
|---|---|---|---|---|
| tt | 27 C | 150 | 167 | 0.90 |
| tt | -40 C | 146 | 168 | 0.87 |
| tt | 85 C | 152 | 166 | 0.92 |
| ss_cold | -40 C | 146 | 164 | 0.89 |
| ss_cold | 85 C | 168 | 181 | 0.93 |
| ff_hot | -40 C | 129 | 152 | 0.85 |
| ff_hot | 85 C | 135 | 148 | 0.92 |

The copies into the two diodes now match, and what is left is channel-length modulation in
the L 0.25 starving devices: the vbp diode sits at its own source-gate voltage (0.9 to 1.1 V)
while the element's MSP sees about vdd / 2. A 10% larger MSP-to-MDP ratio would centre the
ratio, but it also speeds the slow end, which has little room at tt, 85 C. This is still
open.

## Delay gain

K_dl comes from t16 - t0 between neighbouring vctrl points, from scratch decks of the built
gt_bias and line with phase loads (ref_clk through kit buffers, unit current from a source set
to the clamp reference's output at that corner).

| Corner | vctrl (V) | t16 - t0 (T) | K_dl to the next point (T/V) |
|---|---|---|---|
| tt, 27 C | 0.30 | 0.521 | 0.18 |
| | 0.68 | 0.591 | 0.99 |
| | 1.07 | 0.969 | 0.74 |
| | 1.45 | 1.253 | |
| ss_cold, -40 C | 0.30 | 0.776 | 0.85 |
| | 0.62 | 1.049 | 1.44 |
| | 0.95 | 1.516 | 0.07 |
| | 1.27 | 1.539 | |
| ff_hot, 85 C | 0.30 | 0.459 | 0.04 |
| | 0.74 | 0.477 | 0.49 |
| | 1.19 | 0.693 | 1.44 |
| | 1.63 | 1.333 | |

The delay is not yet linear in vctrl. MCA is a square-law device with a fixed threshold, so at
ff_hot it reaches its limiter early and the gain sits in the top third of the window, while at
ss_cold it turns off about 0.5 V below vdd and the top third is flat. With one pump current
beta would still swing by several times between corners and along the range. A control
transconductor whose span follows the supply and the threshold (a degenerated pair with its
tail on the clamp current) is the next step. This is still open.

## Start-up

startup ramps the supply from 0 to vdd in 1 us with ref_clk running and enable low, and loads
the bias with the whole gt_line and the pump's input diode. It reports the last time that any
of the pump current, the clamp current, vbn and vdd - vbp leaves 1% of its final value (the
mean over 1.7 to 2 us).

| Command | Corner | settle_us |
|---|---|---|
| `signoff sim signoff/gratingtap.toml startup --corner ss_cold --at temp=-40` | ss_cold, -40 C | 1.45 |
| `signoff sim signoff/gratingtap.toml startup --corner ff_hot --at temp=85` | ff_hot, 85 C | 1.07 |
| `signoff sim signoff/gratingtap.toml startup --corner ss_cold --at temp=85` | ss_cold, 85 C | not settled |
| `signoff sim signoff/gratingtap.toml startup --corner tt --at temp=-40` | tt, -40 C | not settled |

A first version compared the four deviations with `>` inside `let`, which ngspice read as an
output redirection, so only the pump current was judged. The bench now uses gt and le. One
run takes about 14 to 16 minutes on this machine, far over the plan's CPU estimate for this bench.
Most of it is the clamp reference switching at 400 MHz for 2 us against the whole line's
matrix.

## Pump reference still starting at 2 us

At ss_cold, 85 C and at tt, -40 C the startup runs above printed 1.996 and 1.998 us, which is
the end of the run, not a settled point. The pump current was still rising: 12.8 uA against
14.6 uA from a DC deck at ss_cold, 85 C, and 15.2 uA against 19.2 uA at tt, -40 C. The clamp
current, vbn and vbp had settled. The slow part is the poly reference, which is the first
circuit's and starts from about 1 uA through MS1 and a small kick through MS3. The bench now
fails, with no figure, when the last 1% crossing falls inside its averaging window. The 1.45 and 1.07 us
figures came before that check was added but cross well ahead of the window. A stronger
start-up for the poly reference is still open, and tt at 85 C and ff_hot at -40 C have not
been run.
