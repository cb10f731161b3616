# Charge pump, phase detector and replica buffer

The pump steers two cascoded current sources of about 100 uA between vctrl and a node vrep that the replica buffer holds at vctrl. The up source is 42 units of 4/4 lvt pmos plus the four binary trim legs, the down source 50 units of 1.5/1 nmos, and every unit carries about ibias/9, so the ratio is -16 % + 2 % x code and 18 uA of ibias gives about 100 uA. Each side has one switch pair: the switch goes to vctrl and its dummy to vrep, so the tail node (pc, pn) sits at the same voltage whether the current is on or idle, and a closing dumps no charge. The phase detector is the true single-phase design with its start state (the first ref edge after enable is swallowed) and drives both pairs through identical output stages.

## Phase detector

Each input has a precharged n1 and an evaluating n2 as before. The reset no longer goes through a NOR gate: n1 of each side is pulled down by two series nmos whose gates are the first output-stage nodes of both sides (gr, gf), so n1 falls once both sides have fired. A second stack in the other order sits beside the first. With one stack only, the side that fired first reset later than the other, and a 2.5 ps lead moved 2 to 4 times its share of charge; with both orders the share is 1.2 to 2.0 at every corner.

The output stage of each side is n2 -> g (7/3.5) -> L driver (12/8) for the active-low output and g -> h (7/3.5) -> H driver (14/8) for the active-high output. So up and dn have three inversions, upb and dnb two, and the two sides are identical.

| Pin | Dir | Description |
|---|---|---|
| ref, fb | in | tap 0 and tap 16 through the tap buffers |
| en | in | low holds both sides; the first ref edge after en rises is swallowed |
| up, dn | out | active high, three inversions from n2 |
| upb, dnb | out | active low, two inversions from n2 |
| vdd, vss | supply | |

## Switch pairs

Each switch and each dummy is a transmission gate: an 8/0.35 lvt pmos with a 1/0.15 nmos beside it. The pmos halves carry most of the current and are driven by the same signals on both sides (upb and dnb for the switches, up and dn for the dummies), so the two pairs turn on and off alike. The nmos halves carry the down current near the bottom of the window, where the down pmos has little gate drive. The pmos width is set by the up side's headroom at ss_cold (see the failures below); each gate load is about 25 fF.

| Pin | Dir | Description |
|---|---|---|
| up, upb, dn, dnb | in | from gt_pfd |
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
Xpump up upb dn dnb trim0 trim1 trim2 trim3 ibias vctrl vrep cp_vbp cp_vcp cp_vcn vdd vss gt_charge_pump
Xpump_buffer vctrl vrep vrep ibias cp_vbp cp_vcp cp_vcn vdd vss gt_pump_buffer
```

## Results

From `signoff sim signoff/gratingtap.toml cp_trim --corner C -j 2` and `signoff sim signoff/gratingtap.toml pump_buffer --corner C -j 2`, schematic, ibias from gt_bias, vctrl 0.9 V in cp_trim. Each cell gives -40 C / 85 C.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| lowest_pct (code 0) | -15.81 / -15.62 | -15.89 / -15.90 | -15.75 / -15.38 |
| highest_pct (code 15) | 13.62 / 13.95 | 13.42 / 13.39 | 13.73 / 14.27 |
| least_step_pct | 1.950 / 1.959 | 1.939 / 1.935 | 1.954 / 1.966 |
| greatest_step_pct | 1.974 / 1.982 | 1.968 / 1.968 | 1.976 / 1.987 |
| t_rst_ps | 99.2 / 103.6 | 146.8 / 144.8 | 71.4 / 78.3 |
| gate_edge_ps (slowest 10-90 % edge) | 31.1 / 36.6 | 41.7 / 45.3 | 26.0 / 31.2 |
| min_pulse_ps | 1 / 1 | 1 / 1 | 1 / 1 |
| charge_share_2p5 (fb lead) | 1.30 / 1.42 | 1.24 / 1.25 | 1.60 / 1.86 |
| charge_share_ref_2p5 | 1.47 / 1.41 | 1.46 / 1.23 | 1.67 / 1.66 |
| zero_lead_charge_fc | -1.22 / 0.37 | -3.13 / -0.16 | 0.33 / 1.73 |
| null_lead_ps | 7.9 / -2.8 | 24.3 / 1.6 | -1.4 / -8.7 |
| lock_step_ps_per_code | 1.14 / 1.13 | 1.86 / 1.88 | 0.69 / 0.65 |
| icp_ua | 109.0 / 93.5 | 96.2 / 83.4 | 136.9 / 115.3 |
| vrep_window_error_mv | 58.8 / 48.9 | 45.3 / 37.5 | 78.3 / 70.2 |
| up_at_0v_ua, down_at_vdd_ua | 109 / 94 both | 97 / 84 both | 137 / 116 both |
| phase_margin_deg | 88.2 / 81.9 | 89.4 / 83.1 | 87.5 / 81.2 |
| offset_max_mv | 0.65 / 0.68 | 1.95 / 0.29 | 0.20 / 1.24 |
| rout_dc_ohm | 0.58 / 0.79 | 0.95 / 1.02 | 0.42 / 0.65 |
| rout_400mhz_ohm | 103 / 99 | 92 / 89 | 119 / 113 |
| rout_peak_ohm (1 kHz to 400 MHz) | 529 / 797 | 580 / 855 | 464 / 700 |

The charge shares at 1, 5 and 10 ps lie within 0.15 of the 2.5 ps ones. A scratch rerun of the code 8 events at tt, -40 C with a 0.85 ps maximum step in place of 1.7 ps gave min_pulse 1 ps again, shares within 5 % and the zero-lead charge within 0.01 fC. cp_trim takes 132 to 142 s a corner and pump_buffer 54 to 79 s, both temperatures in parallel.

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

### Time step

A 2 ps maximum step stopped the transient with "timestep too small" at the fb breakpoint of a 5 ps lead. cp_trim runs its event transients at 1.7 ps.

## Still open

- The zero-lead charge is out of the trim's reach at ss_cold, -40 C (null lead 24.3 ps against 7 codes of 1.86 ps) and at ff_hot, 85 C (-8.7 ps against 8 codes of 0.65 ps), and it drifts with temperature at a held code by 23 ps (ss_cold), 11 ps (tt) and 7 ps (ff_hot), far above the 2 ps budget line for injection drift. It also depends on vctrl: -4.06, -3.13 and +1.57 fC at 0.6, 0.9 and 1.2 V (scratch, ss_cold, -40 C). The active-high outputs lag the active-low ones by 72 ps at ss_cold, and meanwhile the nmos half of the down switch conducts hard because pn sits 0.41 V below vctrl there. Deriving the active-high outputs from the active-low ones halved that lag and moved the charge to -2.46 fC, but put t_rst at 151.7 ps, so it is not in.
- The slowest gate edge is above t_rst / 3 at tt, 85 C (36.6 against 34.5 ps) and at ff_hot (26.0 against 23.8 ps and 31.2 against 26.1 ps).
- vrep moves by 37 to 78 mV during a full-current window; the buffer does not hold a few millivolts there, and its closed-loop output impedance peaks at 460 to 860 ohm between its unity-gain frequency and 400 MHz.
- The charge share near lock is 1.2 to 2.0 times the ideal, so beta is that much above K_dl x I_cp / C_lf, and I_cp itself runs from 83 to 137 uA with the present bias cell.
- t_rst at ss_cold is 146.8 ps against the 150 ps limit.
- The DLL level (gt_dll) still has the old pump pins, so the DLL benches do not run until it takes the lines above.
