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

Each switch and each dummy is a transmission gate: an lvt pmos (8/0.35 on the up side, 16/0.35 on the down side) with a 1/0.15 nmos beside it. The pmos halves carry most of the current. Every device of a pair takes its gate from upb (or dnb) or from its local complement upn (dnn), a 2/1 inverter in the pump, so the switch and its dummy change over within one small stage of each other, in the same way on both sides. The nmos halves carry the down current near the bottom of the window, where the down pmos has little gate drive. The down pmos is twice as wide as the up one because its source is vctrl, while the up pmos has the tail, about 0.18 V higher, as its source. The up width is set by the up side's headroom at ss_cold (see the failures below).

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

From `signoff sim signoff/gratingtap.toml cp_trim --corner C -j 2` and `signoff sim signoff/gratingtap.toml pump_buffer --corner C -j 2`, schematic, ibias from gt_bias, vctrl 0.9 V in cp_trim. Each cell gives -40 C / 85 C.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| lowest_pct (code 0) | -15.86 / -15.64 | -16.08 / -15.94 | -15.77 / -15.39 |
| highest_pct (code 15) | 13.55 / 13.91 | 13.13 / 13.35 | 13.70 / 14.25 |
| least_step_pct | 1.948 / 1.958 | 1.931 / 1.936 | 1.953 / 1.965 |
| greatest_step_pct | 1.972 / 1.981 | 1.962 / 1.968 | 1.976 / 1.987 |
| t_rst_ps (low time of upb, dnb) | 98.8 / 104.9 | 142.0 / 142.3 | 72.5 / 83.2 |
| gate_edge_ps (slowest 10-90 % edge of upb, dnb) | 39.3 / 43.4 | 55.5 / 54.3 | 31.2 / 37.7 |
| complement_peak_pct (upn, dnn at zero lead) | 79 / 73 | 80 / 79 | 70 / 62 |
| min_pulse_ps | 1 / 1 | 1 / 1 | 1 / 1 |
| charge_share_2p5 (fb lead) | 1.21 / 1.27 | 1.18 / 1.22 | 1.40 / 1.51 |
| charge_share_ref_2p5 | 1.22 / 1.21 | 1.19 / 1.18 | 1.38 / 1.39 |
| zero_lead_charge_fc | 0.54 / 0.73 | 0.28 / 0.54 | 0.62 / 0.97 |
| null_lead_ps | -4.0 / -6.3 | -2.4 / -5.5 | -3.2 / -5.8 |
| lock_step_ps_per_code | 0.99 / 0.99 | 1.56 / 1.52 | 0.57 / 0.57 |
| icp_ua | 109.1 / 93.6 | 96.4 / 83.4 | 137.0 / 115.3 |
| vrep_window_error_mv | 59.0 / 49.2 | 45.2 / 37.1 | 78.5 / 70.2 |
| up_at_0v_ua, down_at_vdd_ua | 109 / 94 both | 97 / 84 both | 137 / 116 both |
| phase_margin_deg | 88.0 / 81.7 | 89.4 / 82.9 | 87.3 / 81.0 |
| offset_max_mv | 0.65 / 0.68 | 1.95 / 0.29 | 0.20 / 1.24 |
| rout_dc_ohm | 0.58 / 0.79 | 0.95 / 1.02 | 0.42 / 0.65 |
| rout_400mhz_ohm | 102 / 98 | 91 / 88 | 117 / 112 |
| rout_peak_ohm (1 kHz to 400 MHz) | 528 / 797 | 579 / 854 | 464 / 700 |

The charge shares at 1, 5 and 10 ps lie within 0.15 of the 2.5 ps ones. A scratch rerun of the code 8 events at tt, -40 C with a 0.85 ps maximum step in place of 1.7 ps gave min_pulse 1 ps again, shares within 5 % and the zero-lead charge within 0.01 fC (run on the previous output stage, whose events were the same). cp_trim takes 110 to 112 s a corner and pump_buffer 51 to 72 s, both temperatures in parallel.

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

## Still open

- upb and dnb take 31 to 55 ps from 10 to 90 %, more than t_rst / 3 at every corner, and the local complements upn and dnn only reach 62 to 80 % of the supply in a zero-lead event. The zero-lead charge is steady because both pairs see the same slow complements, but the dummies do not turn fully off in a short pulse. Larger drivers load g and push t_rst at ss_cold past 150 ps; a 4/2 local inverter doubled the zero-lead charge drift in scratch runs.
- At ff_hot, 85 C the null lead (-5.8 ps) is just outside what code 0 reaches (8 codes of 0.57 ps); at the other points it is inside. The zero-lead charge moves by 0.19 fC (tt), 0.27 fC (ss_cold) and 0.35 fC (ff_hot) between -40 and 85 C, 1.4 to 2.6 ps of lock point at a held code.
- trim_highest at ss_cold, -40 C is 13.13 % against 13 %, because of the up side's headroom at 1.62 V.
- vrep moves by 37 to 79 mV during a full-current window; the buffer does not hold a few millivolts there, and its closed-loop output impedance peaks at 460 to 860 ohm between its unity-gain frequency and 400 MHz.
- The charge share near lock is 1.17 to 1.59 times the ideal, so beta is that much above K_dl x I_cp / C_lf, and I_cp itself runs from 83 to 137 uA with the present bias cell.
- The DLL level (gt_dll) still has the old pump and phase detector pins, so the DLL benches do not run until it takes the lines above.
