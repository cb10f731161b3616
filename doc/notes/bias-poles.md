# Bias poles inside the DLL loop

The loop filter voltage vctrl reaches the line through gt_bias. The steering pairs turn vctrl
into current, the vbn diode (MDN) turns the N-side current into the gate voltage of all 19
elements' nmos starving devices, and the P-side current goes through the MVD/MVP mirror (node
cn) into the vbp diode (MDP), which holds the pmos starving gates. Each of these nodes adds a
pole inside the DLL loop. The loop is first order and sampled at 400 MHz, with a per-cycle gain
beta of 0.1 to 0.25, so it crosses over at beta x 400 MHz / 2 pi, 16 MHz at beta 0.25. We want
both bias poles at least three times above that, 48 MHz, at every corner and at -40 and 85 C
(row bias_pole).

## Testbench

bench/bias_ac.sp holds one gt_bias at the corner's lock voltage (lock_vctrl from
bench/lib/lock_point.spice, read through .include at run time) with vctrl fed from a source
through 100 ohm. ibias goes into the pump's W 2, L 1 input diode as in startup. The load is the
whole gt_line at rest, with ref_p held low and ref_n high by kit buffers, so vbp and vbn see
every starving device and latch tail of E-1 to E17 as the DLL connects them.

The clamp reference is switched at 400 MHz and has no ac operating point, so we feed iclamp in
two steps within the same deck. A gt_clamp_ref on ref_clk (kit buffer, 50 ohm) drives its own
copy of gt_bias for 200 ns from the lock point's .ic values. Its output current is averaged over
160 to 180 ns and over 180 to 200 ns, and the run fails if the two differ by more than 0.3%
(the largest difference seen was 0.03%). The mean then sets the current source Iclamp into the
iclamp pin of the bias under test, and the ac analysis runs from that operating point. The
iclamp node is a diode that vctrl does not reach, so a stiff source there changes nothing in the
transfer we measure.

The ac sweep runs from 100 kHz to 1 GHz. The bench divides v(vbn) and -v(vbp) (that is,
vdd - vbp) by v(vctrl) at the bias pin, normalizes each to its own 100 kHz value and reports
the first -3 dB crossing:

| Figure | Meaning |
|---|---|
| pole_vbn_mhz | -3 dB frequency of vbn against vctrl |
| pole_vbp_mhz | -3 dB frequency of vdd - vbp against vctrl |
| pole_min_mhz | lower of the two, judged by bias_pole (min 48 MHz) |
| lag_vbn_16mhz_deg, lag_vbp_16mhz_deg | phase lag at 16 MHz relative to 100 kHz |
| iclamp_ua | averaged clamp current fed to the bias |
| gain_vbn_lf, gain_vbp_lf | low-frequency gain from vctrl (V/V) |

A measurement that finds no crossing makes the deck exit with status 1 before any of these
figures is printed, and signoff then takes no value from the run.

## Results

All figures are on the schematic of the bias as it stands (MDP at four times and MDN at three
times their first current, cn at four units, tap string at eight units). Each comes from
`signoff sim signoff/gratingtap.toml bias_ac --corner tt,ss_cold,ff_hot --at temp=T -j 3`,
with T at -40 and at 85. The CI run of commit 8572d95 gave the same figures:

| Corner | Temp | pole_vbn (MHz) | pole_vbp (MHz) | Lag at 16 MHz, vbn / vbp (deg) | 48 MHz |
|---|---|---|---|---|---|
| tt | -40 C | 152.2 | 65.4 | 7.9 / 17.1 | met |
| tt | 85 C | 72.6 | 38.7 | 14.6 / 27.0 | missed by 9.3 MHz |
| ss_cold | -40 C | 244.7 | 83.8 | 5.7 / 12.7 | met |
| ss_cold | 85 C | 114.3 | 50.9 | 11.0 / 18.6 | met |
| ff_hot | -40 C | 153.2 | 65.3 | 7.5 / 15.9 | met |
| ff_hot | 85 C | 94.2 | 45.9 | 11.7 / 23.1 | missed by 2.1 MHz |

vbn clears 48 MHz everywhere. vbp misses at 85 C at tt and ff_hot, so the row stays in
signoff/pending. lock_vctrl comes from the lock run at each corner's own temperature, so the
other temperature of each corner runs a little off its own lock point.

Each run is one ngspice process on one thread. `/usr/bin/time` gave 283 to 378 s of user time
for the two runs of one corner. Almost all of it is the 200 ns transient of the clamp reference
next to the whole line. The ac analysis alone takes about 15 s.

## Attempts on the row

| Bias | pole_vbp at 85 C, tt / ss_cold / ff_hot (MHz) | Run |
|---|---|---|
| diodes at 4x and 3x, first tap string | 33.2 / 31.9 / 30.0 | bias_ac at each corner |
| and four strings | 38.6 / 44.8 / 39.8 | bias_ac at each corner |
| and cn at four units | 34.5 / 41.9 / 38.9 | bias_ac at each corner |
| and eight strings (the design) | 38.7 / 50.9 / 45.9 | bias_ac at 85 C |

cn at four units lowered the lag at 16 MHz by 2 to 3 deg at every corner and temperature but
moved the -3 dB point down at 85 C, because its wider P-side pairs hang more gate on the taps
(below). It was kept for the phase, which is what the loop's margin rests on.

## What sets the vbp pole

The split below was taken on the second row of the table above (four strings, cn at one unit).
The vbp path has three parts in series. We split it with scratch decks built from each run's
run.sp (clamp replaced by a source at that run's iclamp_ua, ac current injected at vbp,
operating points read from the BSIM4 devices). They reproduce the bench's pole_vbp to within 1%.

| Corner, 85 C | MDP id, gm | vbp node: g, C, pole | MVD id, gm | vctrl to cn, -3 dB | pole_vbp |
|---|---|---|---|---|---|
| tt | 216 uA, 2.14 mS | 2.18 mS, 5.35 pF, 65 MHz | 17 uA, 0.26 mS | 61 MHz | 38.6 MHz |
| ss_cold | 366 uA, 3.02 mS | 3.07 mS, 5.57 pF, 88 MHz | 50 uA, 0.53 mS | 106 MHz | 44.8 MHz |
| ff_hot | 212 uA, 2.14 mS | 2.17 mS, 5.36 pF, 64 MHz | 21 uA, 0.30 mS | 71 MHz | 39.8 MHz |

The vbp node itself is the diode's conductance over the line's gate capacitance. At tt, 85 C
the ac impedance at vbp is 459 ohm at low frequency (2.18 mS) and falls 3 dB at 65 MHz, so the
node holds 1 / (2 pi x 65 MHz x 459 ohm) = 5.35 pF. MDP's own gate is under 0.1 pF of that, so
about 5.2 pF, some 0.27 pF an element, is the 19 elements' MSPp, MSPn and MSLP. At -40 C the
diode carries more current and the node moves up (82 MHz at tt, 98 MHz at ss_cold).

The mirror node cn is the second pole. MVD carries only a quarter of what MVP puts into vbp
(17 uA at tt, 85 C, gm 0.26 mS) and sees the gates of MVD and MVP (0.38 pF) plus the drains of
the P-side pairs and MCR. The vctrl to cn figure in the table also holds the droop described
next. At tt, 85 C two real poles at 61 and 65 MHz would on their own put the -3 dB point near
41 MHz, so there the two nodes set the miss between them and the droop adds the rest.

The third part is a droop in the steering pairs' drive. The taps t1 to t3 are nodes of the
resistor string, and at high frequency they pick up vctrl through the pairs' gate-source
capacitance, so the pairs see less than the full vctrl swing. At ss_cold, 85 C (vctrl 0.62 V,
both the t1 and t2 pairs in their active range) t2 follows vctrl by 0.16 V/V at 16 MHz and
0.24 V/V at 40 MHz, and the vctrl to cn response is 1.8 dB down at 40 MHz, where cn to vbp has
lost only 0.8 dB. The two nodes there (106 and 88 MHz) would give about 62 MHz without the
droop. With the 1x string the taps followed vctrl by the same amount from about 20 MHz up, and
the droop alone took about 2 dB at 16 MHz. The same droop reaches vbn, which is why vbn's figure at
tt, 85 C (71 MHz) lies well below its own node pole (146 MHz).

To reach 48 MHz at 85 C the vbp path must be about 1.25 times faster at tt and ff_hot (38.6 and
39.8 MHz now). Raising MDP's current alone will not do it, because cn sits at about the same
frequency as vbp and moves only with MVD's current or capacitance. At ss_cold, 85 C most of the
7% is the tap droop, so holding t1 to t3 firmer (capacitance to vss, or a lower string
resistance again) helps there more than faster diodes. No sizes were changed for this note.

## Limits of the bench

The line is at rest, so its starving devices sit in triode with no current, which gives the
largest gate capacitance but no Miller effect from switching. The corner's nominal 27 C at tt
was not run, since the row sweeps -40 and 85 C. The clamp current is settled in the bench
(0.03% between the two averaging windows), but its ripple and the clamp's own output impedance
are not in the ac model, which only matters for iclamp and not for the vctrl path.

## The 6x line

With the element at 6x its bias diode and E-1 and E0 doubled (gt_line.md), vbp carries about 1.66
times the earlier gate area. bias_ac in the CI run of commit 9e5420c read vbp at 25.3 MHz (tt, 85 C),
30.9 and 42.1 MHz (ff_hot), 34.4 MHz (ss_cold, 85 C), 41.5 MHz (tt, -40 C) and 50.7 MHz (ss_cold,
-40 C), and vbn at 45.4 MHz and up; only ss_cold, -40 C meets 48 MHz. Not mended.

## The clamp's supply share

gt_clamp_ref's supply share (gt_clamp_ref.md) raised the clamp's part of the element current, so
the loop locks higher on vctrl than before it, where the steering pairs feed the vbp diode with less
current through the MVD/MVP mirror. With the share from the diode and resistor (lock at 0.983 V at
tt against 0.907 V without a share) bias_ac in the CI run of commit 5231782 read vbp at 19.7 MHz
(tt, 85 C). With the share from RV alone (lock at 0.9398 V at tt, 0.6725 V at ss_cold and 0.8502 V
at ff_hot) the CI run of commit 87105d7 reads vbp at 22.3 MHz (tt, 85 C), 30.6 and 41.5 MHz
(ff_hot), 34.3 MHz (ss_cold, 85 C), 41.3 MHz (tt, -40 C) and 50.9 MHz (ss_cold, -40 C), and vbn at
36.4 MHz (tt, 85 C) and up. This is a consequence of the slow-end repair, not an attempt on the
row. Feeding the share into the two diodes instead of into iclamp would leave the pairs' share at
lock, and the pole, as they were.
