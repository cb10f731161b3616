# gt_bias: failures and fixes

The bias as it stands turns vctrl into the element's starving current through three steering
pairs on a tap string, with the slow-end clamp current from gt_clamp_ref added on each rail
(sections below). The parts that sit inside the DLL loop are sized for speed
(loop-ringing.md, bias-poles.md):

| Part | Size | Why |
|---|---|---|
| MDP (vbp diode) | four times a quarter of MSP | vbp's node near 65 MHz at tt, 85 C with 5.4 pF of starving gates |
| MDN (vbn diode) | three times a quarter of MSN | vbn near 70 MHz or more |
| MVD, MVP | four units each, 1:1 | cn runs at the vbp diode's current, about 150 MHz |
| N-side pairs, MCN | three times their first size | feed the larger vbn diode at the same density |
| P-side pairs, MCR | four times their first size | feed MVD at four units |
| MKQ, MKR | four units | a stiffer kq line for the pmos tails |
| MO4, RT1 to RT3 | eight units into eight strings in parallel | the taps settle in about 6 ns after the pairs kick them |

Every copy keeps its current density, so the element currents and tap voltages are those of the
first sizes and only the bias's own currents grow. With them the power at tt went from 7.06 to
8.83 mW (CI run of commit 8572d95).

## Slow end lost at ff_hot with the faster diodes

With the loop-path sizes above and the L 9.75 strings, range's slow end at ff_hot read 2.631 T at
85 C and 2.498 T at -40 C, against 1.427 and 1.374 T with the earlier diodes (CI run of commit
8572d95); the third edge from rest took 3.4 ns from tap 12 to tap 16. The DC currents of the two
bias cells were the same, so the stiffer vbp and vbn took away the current that each switching
edge had borrowed from its own starving gate, and ff_hot, at 2.6 times a string segment's current,
tipped into the stall of design review C19. The fix was the higher string resistance, not softer
bias nodes inside the loop: with the L 20 strings ff_hot's slow end is 1.58 T at -40 C and 1.66 T at
85 C with no edge lost (scratch copy of range, gt_line.md).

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

## Left open by the first circuit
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
  current reaches MDP through the L 1 mirror MVD/MVP. These have since been replaced by
  steering pairs (below).

The element runs at four times the diode current, so the slow end is 8 units and the fast end
32 units of the reference (33 with the steering pairs). The pump's ibias still comes from the
poly reference (MR1 to MR4, RREF, MO3). Only its start-up and a compensation capacitor have
changed since (below).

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

## Control current from steering pairs

The square-law control devices (MCA, MCB and their limiters MLA, MLB) are replaced by three
differential pairs. Each pair compares vctrl with one tap of a resistor string and steers its
tail, a multiple of the clamp unit, either into the element's diodes or into a dump. A pair
gives its whole tail while vctrl is well below its tap and none of it once vctrl is well above,
over about 0.3 V. The three tails fall off one after the other, large first and small last, so
the diode current drops quickly at low vctrl and slowly near the top. That is the shape a
linear delay needs, since the delay goes roughly as 1/I.

| Segment | Tail (units) | Tap | Devices, N side / P side |
|---|---|---|---|
| 1 | 4 | t1, 0.49 V | MT1N, MP1N, MP1X / MT1P, MP1P, MP1Y (pmos lvt, W 48, L 1) |
| 2 | 1.5 | t2, 0.80 V | MT2N, MP2N, MP2X / MT2P, MP2P, MP2Y (pmos lvt, W 45, L 1) |
| 3 | 0.75 | t3, 1.14 V | MT3N, MN3N, MN3X / MT3P, MN3P, MN3Y (nmos lvt, W 3, L 1) |

With vctrl at 0 each diode carries the 2 clamp units plus 6.25 units of control current, and
with vctrl at vdd only the clamp units. The pmos tails are copies of the kq line, the nmos tails
copies of the iclamp diode. Segment 3 is an nmos pair because t3 sits too close to the supply
at 1.62 V for a pmos tail.

Each rail has its own set of pairs, so no mirror sits in front of only one diode. On the N side
the pmos pairs source straight into the vbn diode and the nmos pair reaches it through MCP and
MCN. On the P side the pmos pairs feed the lvt diode MVD, which MVP copies out of the vbp
diode, and the nmos pair reaches MVD through MCQ and MCR.

The taps come from MO4, a copy of the poly reference current, through RT1 to RT3 (res_high_po,
W 0.35 as RREF), so they do not follow vdd. They sit within 0.02 V of 0.49, 0.80 and 1.14 V at
tt, 27 C, ss_cold, -40 C and ff_hot, 85 C (DC operating point of the built cell). We tried a
divider across the supply first. It put the ss_cold curve 0.15 to 0.2 V lower in vctrl than the
ff_hot one, while the line wants the two at about the same place (see the lock points below).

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
on the schematic of the steering-pair bias, with vctrl held at each rail, the real
gt_enable_retime, gt_clamp_ref and gt_phase_load on every phase. The rows ask for at most
0.85 T at the fast end and 1.2 to 1.8 T at the slow end.

| Corner | Temp | min_delay_periods | max_delay_periods |
|---|---|---|---|
| tt | -40 C | 0.532 | 1.334 |
| tt | 85 C | 0.524 | 1.228 |
| ss_cold | -40 C | 0.768 | 1.608 |
| ss_cold | 85 C | 0.708 | 1.285 |
| ff_hot | -40 C | 0.455 | 1.374 |
| ff_hot | 85 C | 0.459 | 1.427 |

Both rows hold everywhere, but with little room at the hot end (1.228 T at tt, 85 C). The
slow end is the clamp part alone and is within 1.5% of the square-law circuit's figures. The
fast end now carries 8.25 units in each diode in place of 8, which moves it up to 0.012 T
faster. The
clamp current moves only 4% between -40 and 85 C at tt, so the slow end follows most of the
line's own temperature drift. The fast end at ff_hot is 0.46 T, under the 0.5 T we aim for,
since the fast end is a fixed multiple of the slow-end current and the line's own floor falls
faster than that at ff.

Each opposing string segment draws about vdd / 4R. The slow-end element current is 8 units. With
the strings at L 9.75 um it was 3.9 times the string current at tt, 5 times at ss_cold and only 2.6
times at ff_hot (about 130 uA against 51 uA), and ff_hot's slow end lost edges. The strings are now
L 20 um, which gives 4.7 to 9.8 times at every corner and temperature (gt_line.md, "String drag at
the slow end"). The table above is from the L 9.75 string.

## Rail balance

The P/N figure is the ratio of one element's MSP and MSN currents with both drains held at
vdd / 2 (DC scratch deck of the built gt_bias, unit current from a source set to the clamp
reference's output at that point). The first circuit and element gave 0.82 at ss_cold, -40 C
in the same kind of deck. With vctrl at vdd the steering pairs carry nothing, and the figures
are those of the clamp part alone:

| Corner | Temp | MSP (uA) | MSN (uA) | P/N |
|---|---|---|---|---|
| tt | 27 C | 150 | 167 | 0.90 |
| tt | -40 C | 146 | 168 | 0.87 |
| tt | 85 C | 152 | 166 | 0.92 |
| ss_cold | -40 C | 147 | 165 | 0.89 |
| ss_cold | 85 C | 168 | 181 | 0.93 |
| ff_hot | -40 C | 129 | 152 | 0.85 |
| ff_hot | 85 C | 135 | 148 | 0.92 |

With vctrl at 0, 0.5, 0.8 and 1.1 V the ratio is higher at every point, so vctrl at vdd is the
worst case. The lowest figure with vctrl at 0.5 to 1.1 V is 0.89, at ff_hot, -40 C with vctrl
at 1.1 V. What is left is channel-length modulation in the L 0.25 starving devices: the vbp
diode sits at its own source-gate voltage (0.9 to 1.1 V) while the element's MSP sees about
vdd / 2. A 10% larger MSP-to-MDP ratio would centre the ratio, but it also speeds the slow end,
which has little room at tt, 85 C. This is still open.

## Delay gain

K_dl comes from t16 - t0 between neighbouring vctrl points, from scratch decks of the built
gt_bias and line with phase loads (ref_clk through kit buffers, one line for each vctrl, unit
current from a source set to the clamp reference's output at that corner: 19.1, 20.25 and
15.7 uA). The five points split the window from 0.4 V to vdd - 0.45 V into quarters.

| Corner | vctrl (V) | t16 - t0 (T) | K_dl to the next point (T/V) |
|---|---|---|---|
| tt, 27 C | 0.400 | 0.542 | 0.66 |
| | 0.638 | 0.699 | 0.97 |
| | 0.875 | 0.930 | 0.63 |
| | 1.113 | 1.078 | 0.57 |
| | 1.350 | 1.213 | |
| ss_cold, -40 C | 0.400 | 0.771 | 0.77 |
| | 0.593 | 0.919 | 1.03 |
| | 0.785 | 1.117 | 0.71 |
| | 0.978 | 1.254 | 0.88 |
| | 1.170 | 1.423 | |
| ff_hot, 85 C | 0.400 | 0.494 | 0.87 |
| | 0.683 | 0.741 | 1.14 |
| | 0.965 | 1.063 | 0.92 |
| | 1.248 | 1.324 | 0.15 |
| | 1.530 | 1.366 | |

A sixth line in each deck, at the lock point predicted from DC sweeps, gives the vctrl for
1.0 T:

| Corner | Line at | t16 - t0 (T) | vctrl at 1.0 T (V) | Place in the window |
|---|---|---|---|---|
| tt, 27 C | 0.982 V | 0.999 | 0.98 | 0.61 |
| ss_cold, -40 C | 0.669 V | 0.993 | 0.68 | 0.36 |
| ff_hot, 85 C | 0.886 V | 0.995 | 0.89 | 0.43 |

From the window's lower end up to 1.2 T, K_dl stays between 0.57 and 1.14 T/V at all three
corners, so with about 100 uA of pump current and 1.25 pF beta is between about 0.11 and 0.23.
Outside that span the delay flattens. Below about 0.3 V all three pairs are fully steered and
the line sits at its fast end (0.51 T at tt, 0.75 T at ss_cold and 0.45 T at ff_hot with vctrl
at 0, from the same DC sweeps mapped onto the line's delay). At ff_hot the last pair has let go
by about 1.35 V, so the top quarter of the window is flat (0.15 T/V between 1.25 and 1.53 V,
beta about 0.03), and the slow end is reached before the window's upper end.

The lock point is not in the middle at every corner. In clamp units, each diode needs about
2.7 units for 1.0 T at tt, 27 C, 3.9 at ss_cold, -40 C and 3.1 at ff_hot, 85 C (scratch runs of
the line with vctrl at vdd and the unit current swept from 1 to 4 times its value). The clamp
reference gives too little current at ss_cold, -40 C, where it is out of regulation (above),
and a little too much at tt. One set of taps cannot put all three in the middle, so they are
placed to split the spread about it. A clamp that tracks at ss_cold, -40 C would close most of
the gap.

## Start-up

startup ramps the supply from 0 to vdd in 1 us with ref_clk running and enable low, and loads
the bias with the whole gt_line and the pump's input diode. It reports the last time that any
of the pump current, the clamp current, vbn and vdd - vbp leaves 1% of its final value (the
mean over 1.7 to 2 us), and fails with no figure when that crossing falls inside the averaging
window. The two points that did not settle before now do, with CB and the stronger MS2
described below. All four runs are of the steering-pair circuit:

| Command | Corner | settle_us | Pump current (uA) |
|---|---|---|---|
| `signoff sim signoff/gratingtap.toml startup --corner tt --at temp=-40` | tt, -40 C | 1.19 | 19.15 |
| `signoff sim signoff/gratingtap.toml startup --corner ss_cold --at temp=85` | ss_cold, 85 C | 1.43 | 14.63 |
| `signoff sim signoff/gratingtap.toml startup --corner ss_cold --at temp=-40` | ss_cold, -40 C | 1.45 | 16.89 |
| `signoff sim signoff/gratingtap.toml startup --corner ff_hot --at temp=85` | ff_hot, 85 C | 1.02 | 18.97 |

The pump currents match the DC operating points of the bias. tt at 85 C and ff_hot at -40 C
have not been run with the bench; the scratch deck below settles there too. One run takes
about 15 minutes on this machine. Most of it is the clamp reference switching at 400 MHz for 2 us
against the whole line's matrix.

A first version compared the four deviations with `>` inside `let`, which ngspice read as an
output redirection, so only the pump current was judged. The bench uses gt and le.

## Poly reference relaxed at tt, -40 C and ss_cold, 85 C

The two startup runs that never settled were not a slow start. A scratch deck of gt_bias
alone (supply ramp of 1 us, vctrl at vdd / 2, unit current from a source, ibias into the pump's
W 2, L 1 diode) showed the poly reference oscillating for as long as it ran: ibias swung from
1.0 to 84 uA at tt, -40 C and from 3.6 to 45 uA at ss_cold, 85 C between 2.5 and 3 us, while
a DC operating point of the same deck gives 19.1 and 14.6 uA. The startup bench averaged this
into the 15.2 and 12.8 uA it reported. The loop through MR1, MR2 and the MR3/MR4 mirror had no
dominant pole, because nb only carries junction and gate capacitance. CB (cap_mim_m3_1,
10 x 10 um, about 0.2 pF) from nb to vss fixes it. With CB the same deck settles to 1% by
0.94 to 0.97 us at tt, ss_cold and ff_hot, each at -40 and 85 C.

## Start-up device left on at ff_hot

In the DC operating point of the same deck, ns sat at 1.04 V at ff_hot, 85 C and 1.10 V at
ff_hot, -40 C, so MS3 kept pulling on nc and added about 1.3 uA (85 C) and 1.9 uA (-40 C) to
ibias. MS2 (W 2, L 1) could not hold ns against MS1 there. MS2 is now W 4, L 0.5, which leaves
ns between 13 and 35 mV at every corner and temperature. The pump's ibias at ff_hot drops from
20.3 to 19.0 uA at 85 C and from 24.1 to 22.2 uA at -40 C (6% and 8%). It is unchanged at
the other points.

## Control mirror in front of the vbn diode

The first version of the steering pairs summed all three segments in one lvt diode (cn) and
copied it to the P side with one nmos mirror and to the N side through a second pmos mirror
(W 16, L 1 devices). The P/N ratio (element currents at vdd / 2, DC scratch deck as in the
rail balance section) fell to 0.81 at ff_hot, -40 C with vctrl at 0.8 V, against 0.85 with
vctrl at vdd. At the low currents near lock the nmos copy into the pmos diode ran in weak
inversion with 1.1 V more drain voltage than its own diode, and its DIBL added up to 35% to the
N side's control current at ff_hot, -40 C (vctrl at 1.1 V). Longer mirrors (L 4 nmos, L 2 pmos)
brought the ratio back to 0.84 to 0.85, but put 6 pF or more on the mirror gates, a pole near
10 ns at the currents near lock, inside the DLL loop. Each rail now has its own pairs instead. The ratio is then 0.85 or better
at every vctrl, corner and temperature (rail balance above).

## Last segment conducting backwards into vbp

The P-side nmos pair first sank its current straight from the vbp diode. At ss_cold, -40 C the
P-side diode current with vctrl at vdd fell from 1.93 to 1.80 units with t3 at about 1.2 V, one
of the tap settings tried (DC sweep of the scratch cell). With vctrl at vdd, MN3Y pulls the tail node up to
vctrl less one gate-source voltage, about 1.1 V, above vbp, and MN3P then conducts from its
tail node into vbp with t3 on its gate. The P-side pair now feeds the pmos diode MCQ, which sits
within a threshold of vdd, and MCR copies the current into MVD.
