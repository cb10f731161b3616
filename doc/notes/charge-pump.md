# Charge pump, phase detector and replica buffer

The pump steers two cascoded current sources of about 100 uA between vctrl and a node vrep that the replica buffer holds at vctrl. The up source is 42 units of 4/4 lvt pmos plus the four binary trim legs, the down source 50 units of 1.5/1 nmos, and every unit carries about ibias/9, so the ratio is -16 % + 2 % x code and 18 uA of ibias gives about 100 uA. Each side has one switch pair: the switch goes to vctrl and its dummy to vrep, so the tail node (pc, pn) sits at the same voltage whether the current is on or idle, and a closing dumps no charge. The phase detector is the true single-phase design with its start state (the first ref edge after enable is swallowed) and drives both pairs through identical output stages.

## Phase detector

Each input has a precharged n1 and an evaluating n2 as before. The reset no longer goes through a NOR gate: n1 of each side is pulled down by two series nmos whose gates are the first output-stage nodes of both sides (gr, gf), so n1 falls once both sides have fired. A second stack in the other order sits beside the first. With one stack only, the side that fired first reset later than the other, and a 2.5 ps lead moved 2 to 4 times its share of charge; with both orders the share is 1.17 to 1.59 at every corner.

The output stage of each side is n2 -> g (8/4) -> driver (10/7), so upb and dnb have two inversions and the two sides are identical. Their complements are made beside the switches in the pump, by one small inverter each, so they have three inversions on both sides.

| Pin | Dir | Description |
|---|---|---|
| ref, fb | in | tap 0 and tap 16 through the tap buffers |
| en | in | low holds both sides; the first ref edge after en rises is swallowed |
| upb, dnb | out | active low, two inversions from n2 |
| vdd, vss | supply | |

## Switch pairs

Each switch and each dummy is a transmission gate: an lvt pmos (8/0.35 on the up side, 4/0.35 on the down side) with an nmos beside it (1.5/0.15 up, 2/0.15 down). The pmos halves carry most of the current, and the nmos halves take over near the bottom of the window. Every device of a pair takes its gate from upb (or dnb) or from its local complement upn (dnn), an inverter in the pump, so the switch and its dummy change over within one stage of each other. Both inverters are 2.5/1.25, strong enough to turn the dummy fully off at the top of the window. Their size also sets where the two sides balance, so they were chosen to put the null lead near zero (see the failures below). The down pmos halves sit in wells of their own, the switch's tied to vctrl and the dummy's to vrep, because with the body at vdd they lost so much drive at mid-window at ss_cold that the lock point moved with vctrl. The up width is set by the up side's headroom at ss_cold, and the down width by the charge that each switch returns to vctrl when it opens (see the failures below).

| Pin | Dir | Description |
|---|---|---|
| upb, dnb | in | from gt_pfd |
| trim0 to trim3 | in | ratio -16 % + 2 % x code, static |
| ibias | in/out | about 18 uA sourced into the pump by the bias mirror |
| vctrl | in/out | loop filter |
| vrep | in/out | idle legs, held at vctrl by gt_pump_buffer |
| vbp, vcp, vcn | out | mirror and cascode gates, used by gt_pump_buffer |
| vdd, vss | supply | |

## Replica buffer

gt_pump_buffer is a two-stage amplifier in unity gain. The first stage is a folded cascode with both an nmos and a pmos input pair, so it follows vctrl from 0.3 V to vdd - 0.35 V at every corner; its tails, fold sources and cascodes take their gates from the pump. The second stage is a regular-vt pmos of 48/0.35 with a sink of 55 units (about 115 uA) cascoded on vcn, Miller-compensated by 1 pF with 3.7 k in series. vrep carries a 44 x 44 um MIM (about 4 pF), which sets the output impedance near 400 MHz. We use a regular-vt output device on purpose: its source-gate voltage puts o2 near mid-supply at every corner, which keeps the cascodes of the first stage saturated.

| Pin | Dir | Description |
|---|---|---|
| vctrl | in | the loop filter node |
| vsense | in | feedback input, tied to vrep at the DLL level (opened only by the stability bench) |
| vrep | in/out | the idle legs of both switch pairs |
| ibias, vbp, vcp, vcn | in | bias gates from the pump |
| vdd, vss | supply | |

While the loop is locked the buffer only carries the difference of the idle currents (up to 16 % of I_cp). During acquisition one side can be on for most of a period, and then the whole current of the other side goes through vrep. The output stage is class A and its large-signal response is set by the Miller slew, so the MIM takes that charge: a full 2.5 ns window moves vrep by 37 to 78 mV. This error scales with the lead (I x lead / 4 pF), and the charge it dumps from the tail nodes is a few percent of the lead's own charge, so the pump still pulls the right way and the error vanishes near lock.

pump_buffer.offset_max_mv is held to 3 mV. The tails hold about 0.15 pF together, so 3 mV moves about 0.45 fC per event, under 5 ps of lock point at 100 uA before trim.

## DLL connection

The pump has four new pins, vrep and its three bias gates, and the buffer is a leaf of its own. At the DLL level the bias gates need nets of their own because the line's bias is already called vbp there:

```
Xpfd ref_b fb_b en_int upb dnb vdd vss gt_pfd
Xpump upb dnb trim0 trim1 trim2 trim3 ibias vctrl vrep cp_vbp cp_vcp cp_vcn vdd vss gt_charge_pump
Xpump_buffer vctrl vrep vrep ibias cp_vbp cp_vcp cp_vcn vdd vss gt_pump_buffer
```

The phase detector lost its up and dn pins, and the pump takes upb and dnb only.

## Results

From `signoff sim signoff/gratingtap.toml cp_trim --corner C -j 1` (ff_hot with -j 2) with the switch pairs described above, schematic, ibias from gt_bias, vctrl 0.9 V except for the train rows, whose vctrl is in the name. The top point is vdd - 0.45 V, which is 1.35 V at tt, 1.17 V at ss_cold and 1.53 V at ff_hot, and the 1.3 V point lies outside the window at ss_cold, so train_gain_worst_ua and train_null_offset_ps leave it out there. The buffer rows (phase_margin_deg to rout_peak_ohm) are from `signoff sim signoff/gratingtap.toml pump_buffer --corner C -j 2` with the same pump and the first-cut buffer; the faster buffer of pump-buffer-acquisition.md has its own figures there. The cp_trim figures were taken with the first-cut buffer and the first-cut bias cell too. Each cell gives -40 C / 85 C, and "none" means the bench printed no figure (a train null is printed only where the gain is at least 25 uA).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| lowest_pct (code 0) | -15.81 / -15.60 | -15.91 / -15.84 | -15.75 / -15.38 |
| highest_pct (code 15) | 13.64 / 13.98 | 13.42 / 13.50 | 13.74 / 14.29 |
| least_step_pct | 1.951 / 1.961 | 1.940 / 1.939 | 1.954 / 1.967 |
| greatest_step_pct | 1.974 / 1.983 | 1.969 / 1.971 | 1.977 / 1.988 |
| t_rst_ps (low time of upb, dnb) | 99.0 / 103.4 | 142.6 / 141.3 | 72.4 / 81.4 |
| gate_edge_ps (slowest 10-90 % edge of upb, dnb) | 35.8 / 40.1 | 49.2 / 50.1 | 29.1 / 34.9 |
| complement_peak_pct (upn, dnn at zero lead) | 103 / 102 | 103 / 104 | 100 / 100 |
| min_pulse_ps | 1 / 1 | 1 / 1 | 1 / 1 |
| charge_share_2p5 (fb lead) | 1.55 / 1.61 | 1.43 / 1.39 | 2.04 / 2.09 |
| charge_share_ref_2p5 | 1.65 / 1.65 | 1.50 / 1.39 | 2.05 / 2.04 |
| zero_lead_charge_fc | -0.01 / -0.10 | -0.45 / -0.33 | -0.29 / 0.21 |
| null_lead_ps | 0.0 / 0.6 | 3.2 / 2.9 | 1.1 / -0.9 |
| lock_step_ps_per_code | 0.82 / 0.82 | 1.33 / 1.42 | 0.43 / 0.43 |
| icp_ua | 109.0 / 93.5 | 96.2 / 83.3 | 136.9 / 115.2 |
| vrep_window_error_mv | 59.5 / 49.2 | 45.8 / 37.9 | 78.7 / 70.2 |
| train_gain_0v5_ua | 191 / 154 | 180 / 137 | 230 / 190 |
| train_gain_0v9_ua | 169 / 142 | 142 / 113 | 237 / 201 |
| train_gain_1v3_ua | 126 / 108 | 107 / 90 | 165 / 147 |
| train_gain_top_ua | 125 / 105 | 114 / 96 | 148 / 124 |
| null_lead_train_0v5_ps | 6.2 / -3.2 | 14.0 / 11.8 | -2.5 / -10.1 |
| null_lead_train_0v9_ps | -1.1 / -2.0 | 1.4 / 0.0 | 0.5 / -2.9 |
| null_lead_train_1v3_ps | -2.7 / -1.6 | 0.6 / 5.0 | -3.3 / -4.4 |
| null_lead_train_top_ps | -2.7 / -1.8 | 2.2 / -0.3 | 0.1 / -1.0 |
| train_gain_worst_ua | 125 / 105 | 114 / 96 | 148 / 124 |
| train_null_offset_ps | 6.2 / 3.9 | 10.8 / 8.9 | 4.3 / 9.2 |
| up_at_0v_ua | 109 / 94 | 96 / 84 | 137 / 116 |
| down_at_vdd_ua | 109 / 94 | 97 / 84 | 137 / 116 |
| vrep_train_error_0v9_mv | 3.5 / 6.1 | 3.6 / 5.1 | 2.9 / 6.1 |
| vrep_train_error_top_mv | 4.0 / 5.4 | 3.5 / 4.0 | 4.0 / 6.1 |
| phase_margin_deg | 88.4 / 82.0 | 89.4 / 83.3 | 87.6 / 81.3 |
| offset_max_mv | 0.65 / 0.66 | 1.95 / 0.31 | 0.20 / 1.22 |
| rout_dc_ohm | 0.58 / 0.79 | 0.95 / 1.02 | 0.42 / 0.65 |
| rout_400mhz_ohm | 104 / 100 | 92 / 90 | 120 / 114 |
| rout_peak_ohm | 530 / 797 | 580 / 856 | 465 / 701 |

A scratch rerun of the code 8 events at tt, -40 C with a 0.85 ps maximum step in place of 1.7 ps gave min_pulse 1 ps again, shares within 5 % and the zero-lead charge within 0.01 fC (run on an earlier output stage, whose events were the same). With four train points cp_trim takes about 5.5 minutes a temperature at tt with one job at a time. pump_buffer takes 51 to 72 s, both temperatures in parallel.

## Failures and fixes

Figures below come from the schematic. Scratch runs used the signoff corner models in plain ngspice decks.

### Three-stage output with the NOR reset on n2

With the NOR gate still on the n2 nodes and new three-stage drivers, a zero-lead event gave no output pulse at all at tt: upb only dipped to 1.34 V. The reset fired as soon as both n2 crossed the NOR threshold, long before the drivers could follow. Taking the reset from the driver outputs made full pulses but 200 to 235 ps of t_rst at tt. Merging the NOR and the n1 pull-down into the series stacks on g gave the t_rst of the table.

### Down switch in saturation at ss_cold

With an nmos down switch and a pmos up switch, the zero-lead charge at ss_cold, -40 C, vctrl 0.9 V was -11 fC, about 110 ps of lead and five times the trim's reach. At 1.62 V the down switch cannot be in triode at vctrl 0.9 V, so pn followed the gate waveform, and the two pairs switched at different points of their gate swings. Transmission-gate pairs with pmos halves driven alike on both sides brought it to the -3.1 to +1.7 fC of the table.

### Slow complementary outputs

A transmission gate beside an inverter gave matched crossings but a 50 to 80 ps fall on the active-low outputs, slower than t_rst / 3. Plain inverter chains with strong drivers replaced it.

### Buffer offset

A first buffer with a symmetrical mirror load gave 6 to 10 mV of offset, because its output node sat far from the diode voltages of its mirrors. With an lvt output pmos, o2 sat at 1.51 V at ff_hot and pushed the output cascode into triode (40 dB of gain, 11 mV of offset at vctrl 0.3 V); the regular-vt device fixed it.

### Buffer sink disturbed the pump current

The first cp_trim runs with the buffer read the code 8 ratio as -1.05 % at tt, -40 C against +0.06 % in a DC run with the switches held, and trim_highest as 12.41 % (row 13 to 15 %). The 50 mV step of vrep during the ratio windows coupled through the drain-gate capacitance of the buffer's sink into the pump's ibias gate. A scratch run with a ten times larger MIM gave -0.01 %, and cascoding the sink on vcn gave -0.10 % with the original MIM.

### Up switch too narrow at ss_cold

With 4/0.35 pmos halves (12 fF of gate, chosen for fast edges) cp_trim at ss_cold read trim_highest 12.35 % at -40 C and 11.60 % at 85 C. At 1.62 V the switch dropped about 0.3 V at vctrl 0.9 V, which left the up cascode too little room, and the drop grows with the code. In DC scratch runs at ss_cold, 85 C the code 15 ratio was 12.3 % with 4 um and 13.5 % with 8 um, so the pmos halves are 8/0.35.

### Zero-lead charge drifted with temperature

With the complements made in the phase detector (g -> h -> driver) the active-high outputs lagged upb and dnb by 72 ps at ss_cold, and the cp_trim runs gave a zero-lead charge of -3.13 fC at -40 C and -0.16 fC at 85 C (ss_cold), -1.22 and +0.37 fC (tt), +0.33 and +1.73 fC (ff_hot). At a held code that is 23, 11 and 7 ps of lock point, and at ss_cold, -40 C and ff_hot, 85 C the null lead was out of the trim's reach. During the lag the switch and its dummy were both on or both off for tens of picoseconds, and at ss_cold, -40 C the down pmos, with only vctrl as its source, was too weak to hold pn (0.41 V below vctrl), so the down tail took and gave back charge that the up tail did not. In scratch runs at ss_cold, aligning the dummies to the switches with a local inverter moved the -40 C charge from -3.13 to +3.43 fC, and doubling the down pmos brought it to -0.37 fC, with +0.23 fC at 85 C. With the local inverters at 2/1 and the active-high driver chains taken out of the phase detector, the drift between -40 and 85 C is 0.19 to 0.35 fC at every corner (see the table). Measured on upb and dnb, t_rst then read 156 to 157 ps at ss_cold; 4 um stacks, a 9 um n2 restore pmos, an 8/4 first stage and 10/7 drivers brought it to 142 ps.

### Time step

A 2 ps maximum step stopped the transient with "timestep too small" at the fb breakpoint of a 5 ps lead. cp_trim runs its event transients at 1.7 ps.

### Lock offset in the DLL

With the pump, phase detector and buffer in gt_dll, `signoff sim signoff/gratingtap.toml lock_min_delay --corner tt` (schematic, code 8) locked in 0.236 us but settled at t16 - t0 = 1.0114 T, so tap 16 sat 28 ps late, while cp_trim at tt put the null lead at -4 ps. The trim reaches about 8 ps either way, so the loop could not be trimmed to zero.

We first split the current into vctrl by branch in a scratch copy of the DLL at tt, 27 C, starting from the lock vctrl of 1.0818 V. Over the last ten cycles the buffer input and the bias input took under 0.21 fC a cycle between them, and the up and down pairs gave the rest, so the offset is the pump's own. The pump's gain was also lower than expected: with fb 60 ps late the down pulse was 168 ps and the up pulse 93 ps, yet the net charge was only -1.4 fC.

Scratch decks of the pump, buffer and phase detector with vctrl held and a steady 400 MHz train (tt, 27 C, code 8) reproduce it. The charge per cycle at zero lag gave null leads of -9.4 ps at vctrl 0.9 V and -21.7 ps at 1.08 V. Two effects add up:

- The switch charge depends on vctrl. With vrep tied to vctrl by an ideal source the zero-lag charge was 0.61 fC at 0.9 V and 1.19 fC at 1.08 V, the same as cp_trim's single events at those voltages (0.60 and 1.18 fC).
- In a steady train the buffer settles with vrep 4 to 6 mV above vctrl, which the single events of cp_trim never show. This adds 0.4 to 0.7 fC a cycle.

The cause was the timing of the dummies. Both local inverters were 2/1, but the down one drives a 16 um dummy and the up one an 8 um dummy, so dnn took about 100 ps to rise at the start of a down pulse, against about 60 ps for upn. While a dummy is turning off, its switch is already on, and the channel and gate charge that the pair exchanges with vctrl and vrep in that time did not balance between the two sides. The down pulse therefore moved less charge into vctrl than an up pulse of the same width, and more so at high vctrl, where the down dummy's source-gate threshold is crossed later on the rising dnn. In the held-vctrl run with fb 60 ps late the extra 61 ps of down pulse moved only 3.9 fC, about 65 uA instead of 100 uA. We did not separate the channel current from the gate feedthrough.

Making the up inverter 1/0.5, so that both inverters see the same load per unit of drive, moved the null lead of the steady train to -2.1 ps at 0.9 V and -5.6 ps at 1.08 V (same scratch deck). Stronger inverters went the other way: 4/2 on the up side gave 2.50 fC at 1.08 V, 4/2 on the down side 2.25 fC, and 4/2 with 8/4 gave 3.23 fC, against 1.85 fC before. With 1/0.5 the DLL locked at 1.0044 T, tap 16 11 ps late, in 0.229 us (`signoff sim signoff/gratingtap.toml lock_min_delay --corner tt -j 1`, schematic, code 8), which is still more than the 8 codes of trim below code 8 can take. The up inverter is therefore at the smallest size, 0.84/0.42, which gave -1.5 ps at 1.08 V in the same scratch deck. With it the DLL locks at 1.00274 T, tap 16 6.9 ps late, in 0.226 us (same command, tt, code 8), which the trim can take.

cp_trim now runs code 8 under a steady train at vctrl 0.9, 1.1 and 1.3 V, with fb on time and 30 ps late, and prints null_lead_train_*_ps and vrep_train_error_*_mv, so the bench shows the lock offset that the DLL sees.

### Charge gain lost at the top of the window

With the 0.84/0.42 up inverter, `signoff sim signoff/gratingtap.toml cp_trim --corner C -j 1` (schematic, code 8) gave a steady-train gain of -5 to 37 uA at vctrl 1.3 V at every corner, against 88 to 149 uA at 0.9 V. It fell at 1.98 V as well, so supply headroom was not the cause.

We split the current into vctrl by device in a scratch deck of the pump, phase detector, buffer and bias with vctrl held (tt, 27 C, code 8, 400 MHz train), with the switch and the dummy of each side on a zero-volt source of their own. At 1.3 V the down switch moved 4.97 fC a cycle with fb on time and 4.35 fC with fb 30 ps late, although dnb was then low for 141 ps in place of 112 ps. At 0.9 V the same step took it from 5.69 to 8.17 fC. The local complements reached only 0.49 V (upn) and 0.65 V (dnn) at 1.3 V, against 0.86 V and 1.38 V at 0.9 V. A dummy's pmos turns off only when its gate comes within a threshold of vrep, and at high vctrl the inverter must carry the dummy's whole channel capacitance over a larger swing, so the dummies stayed partly on through the pulse and the extra width went into vrep. The up tail never lacked headroom (xu stayed at 1.48 V and pc under 1.44 V).

Stronger inverters fixed the gain and exposed a second error. With 4/2 up and 8/4 down on the old 8 and 16 um switches the dummies swung fully (upn 1.90 V) and the gain at 1.3 V was 116 uA, but the zero-lag charge was 6.55 fC, a null lead of -56 ps. The down switch now gave back nearly all of its channel charge to vctrl when it opened (1.44 fC net a cycle against 8.0 fC from the up switch). A switch opens one inverter delay before its dummy closes, so for that moment its tail floats and the channel charge leaves through vctrl, while at closing the dummy is still on and supplies part of it. The error grows with the switch width and with vctrl. In the same deck, with the up switch at 8 um and each inverter sized to its dummy, a down pmos of 12, 10, 8, 5 and 4 um put the null at 1.35 V at -42.3, -31.3, -21.4, -9.6 and -6.5 ps, while the null at 0.5 V stayed within 1.1 ps of zero and the one at 0.9 V went from -8.9 to -0.8 ps.

A drive that closes the dummy before the switch opens at both edges (a local two-stage buffer for each switch and a NOR of upb and the buffered gate for its dummy) did not work at a t_rst of 100 ps. The NOR output never rose above 0.35 V in a zero-lag cycle, so the dummies never turned off, and the train null still moved by 12 ps over the window at tt, 27 C and by 21 ps at ss_cold, -40 C.

With the down pmos at 4 um, cp_trim gave train_null_offset_ps of 10.3 at tt, -40 C, 9.7 at ss_cold, -40 C and 6.2 at ss_cold, 85 C. At ss_cold, -40 C the single-event null was 10.8 ps and the train null 9.1 ps at 0.9 V against 1.1 ps at 1.17 V. There the down pmos, with its body at vdd and its source at vctrl, had little drive at mid-window, and pn sat 0.45 V below vctrl. Tying the bodies of the down switch and dummy to vctrl and vrep, in wells of their own, moved the train null at ss_cold, -40 C to -2.4 ps (0.9 V) and -0.4 ps (1.17 V), but to -13.0 ps at 0.5 V. A 2 um down nmos half brought that back to -5.0 ps, and a 1.5 um up nmos half took the 0.5 V null at tt, -40 C from -1.25 ps (cp_trim) to -8.0 ps, next to -9.6 ps at 0.9 V (scratch deck). The scratch figures in this section come from that deck, with the corner models of the signoff corners.

With those halves and 4/2 and 2/1 inverters, cp_trim put the train null within 1.4 ps of the single-event null at tt, -40 C and within 5.3 ps at ss_cold, -40 C, but the single-event null lead at tt, -40 C was -8.6 ps at 0.77 ps a code, 11 codes below code 8 where the trim has 8. The sizes of the inverters move the whole curve. In the scratch deck at tt, -40 C a 3/1.5 down inverter moved the train null at 0.9 V from -9.6 to -0.3 ps but left 1.35 V at -7.1 ps, and a 2.5/1.25 up inverter moved 0.9 V to -6.8 ps and 1.35 V to -2.8 ps. Both inverters are now 2.5/1.25.

## Still open

- The steady-train null still moves with vctrl near the bottom of the window. train_null_offset_ps is 10.8 and 8.9 ps at ss_cold, 9.2 ps at ff_hot, 85 C and 6.2 ps at tt, -40 C against the 6 ps that we hold it to, and 3.9 and 4.3 ps at tt, 85 C and ff_hot, -40 C. The worst point is 0.5 V every time (+14.0 ps at ss_cold, -40 C against a single-event null of +3.2 ps), while 0.9 V to the top of the window stays within 5 ps of the single-event null at every corner. The 0.5 V point follows the nmos halves and the inverters, which pull it in opposite directions at tt and ss_cold (see the failures above), and no setting tried so far meets 6 ps at every corner. The train rows are therefore not in signoff/gratingtap.toml yet, and cp_trim prints train_gain_worst_ua (95 uA or more at every corner) and train_null_offset_ps for them.
- The DLL benches have not been rerun with these switch pairs, so the lock results in the failures above are those of the previous switch pairs.
- The down switch and dummy need n-wells of their own in the layout (tied to vctrl and vrep).
- upb and dnb take 29 to 50 ps from 10 to 90 %, more than t_rst / 3 at every corner. The local complements now swing fully (100 to 104 % of the supply in a zero-lead event), but larger drivers in the phase detector would load g and push t_rst at ss_cold past 150 ps.
  Two more inverters on each output, outside the reset loop (10/7 -> 8/5 -> 24/16 into upb and dnb), were tried in a scratch copy (`signoff sim signoff/gratingtap.toml cp_trim --corner ss_cold,ff_hot`, schematic, code 8). The edges came down to 22 to 38 ps, but t_rst as seen on upb and dnb came down with them, from 72 to 143 ps to 53 to 113 ps, so the edges still took more than a third of it (21.7 ps against 17.6 ps at ff_hot, -40 C, 35.9 against 34.6 ps at ss_cold, -40 C). The train null moved too, to 16.1 ps from the single-event null at ss_cold, -40 C. The 8/5 stage is slow into the 24/16 gates, and a third of the shorter t_rst asks for about 15 ps edges at ff_hot. The change was not kept.
- trim_highest at ss_cold, -40 C is 13.42 % against 13 %, the smallest margin of the trim rows, because of the up side's headroom at 1.62 V.
- vrep moves by 37 to 79 mV during a full-current window; the buffer does not hold a few millivolts there, and its closed-loop output impedance peaks at 460 to 860 ohm between its unity-gain frequency and 400 MHz.
- The charge share near lock is 1.39 to 2.09 times the ideal (2.0 at ff_hot), so beta is that much above K_dl x I_cp / C_lf, and I_cp itself runs from 83 to 137 uA with the present bias cell.
