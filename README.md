# Gratingtap

Gratingtap is a time-to-digital converter macro for a SKY130 microcontroller, for
time-of-flight and capacitive-sensing capture. It measures a start-to-stop interval shorter
than one period of a 400 MHz reference (T = 2.5 ns) in 64 bins of 39.0625 ps (1 LSB), at up
to 10 MS/s.

A delay-locked line of 16 current-starved pseudo-differential elements gives 16 taps,
156.25 ps apart at lock. Because every element inverts, rising edges alternate between the
two rails (P0, N1, P2 ... N15), and a ring of res_high_po resistors, four between adjacent
taps, joins them. The last segment runs from N15 back to P0, one period later, so the string
is a closed ring of 64 nodes whose phases are j LSB: the two rails interlock through it.
Sense inverters regenerate the 64 nodes, two banks of sky130_fd_sc_hd__dfxtp_1 sample them
on start and on stop, and the decoder subtracts the two phase codes modulo 64.

A copy of the element, E-1, drives E0 from the matched pair ref_p and ref_n, so that tap 0 gets a
line-shaped edge, and its output joins tap 16 through one more string segment a rail, so that
tap 16 sees the loads of tap 0. The loop is a tri-state phase detector on tap 0 and tap 16, a
charge pump whose idle legs are held at vctrl by a replica buffer, a MIM filter and a bias
mirror. The mirror's slow end is clamped by a switched-capacitor reference clocked by ref_clk.

```
 ref_clk -> enable retime (falling edge) -> ref_p/ref_n (matched) -> E-1 -> E0 -> tap0 -> E1 ... E16 -> tap16 -> E17
   E-1 output -> one string segment a rail -> tap16
   taps 0..15 -> rising string (64 R, ring) -> 64 sense inverters -> ph[63:0]
              -> falling string (64 R, ring) -> 64 dummy sense inverters
   tap0 -> buf -> PFD ref      tap16 -> buf -> PFD fb
 PFD -> charge pump (trim[3:0], idle legs on vrep) -> loop filter (MIM) -> vctrl
        replica buffer holds vrep at vctrl
 ref_clk -> clamp reference (switched capacitor) -> iclamp
 vctrl, iclamp -> bias mirror -> vbp, vbn -> E-1..E17
 ph -> start bank (64 dfxtp + dummy dfrtp) -> start word -+
 ph -> stop bank  (64 dfxtp + toggle dfrtp) -> stop word -+-> decoder -> code[5:0], error
```

## Results

Every figure below comes from the schematics (xschem leaf cells and the hand-written SPICE
levels, with estimated wire loads), simulated by `signoff run` in the CI run of commit 4b8b03d
on a clean clone, at the three corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors
and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low). Block rows are also run at -40 and
85 C at each corner. Nothing is drawn yet, so no figure comes from an extracted layout. Every
bench runs at trim code 8, because the trim table is not built yet, so the linearity and
conversion figures are untrimmed. The run ended `SIGNOFF OPEN`: every row that failed is in
`signoff/pending`.

| Row | Limit | Figures (worst first) | Status |
|---|---|---|---|
| Reading error, whole circuit, typical | 2.5 LSB | none: the tt run started 10.07 ps from lock, and the post script refuses a start more than 10 ps away | missed |
| Reading error, whole circuit | 2.5 LSB | none: ss_cold and ff_hot started 23.5 ps from lock | missed |
| Power at 10 MS/s | 10 mW | none, from the refused conversion run | missed |
| Lock time from the minimum-delay end | 0.75 us | 0.231 us at tt; no lock at ss_cold (still pulling in) or ff_hot | missed |
| Locked delay from the minimum-delay end | 0.98 to 1.02 T | 1.0553 T (ff_hot), 1.0102 T (tt), ss_cold not settled | missed |
| Lock time from the maximum-delay end | 0.75 us | no lock at any corner (tt 19 of 20 settled cycles) | missed |
| Locked delay from the maximum-delay end | 0.98 to 1.02 T | 8.0553 T (ff_hot, edges lost), 1.5952 T (ss_cold) | missed |
| Line delay, fast end of the range | under 0.85 T | 0.470 to 0.782 T | met |
| Line delay, slow end of the range | 1.2 to 1.8 T | 1.227 to 1.608 T | met |
| Trim ratio at code 0 | -17 to -15% | -16.08 to -15.39% | met |
| Trim ratio at code 15 | 13 to 15% | 13.13 to 14.25% | met |
| Trim step, least and greatest | 1.5%, 2.5% | 1.931%, 1.987% | met |
| Loop gain in lock | 0.05 to 0.5 | 0.0001 (ff_hot, parked), 0.214 and 0.365 (ss_cold), no fit at tt | missed |
| Bias start-up, settled within 1% | 2 us | not settled at ss_cold 85 C and tt; 1.07 to 1.45 us elsewhere | missed |
| Static phase error | 10 ps | 38.9 ps (ss_cold); tt and ff_hot not settled | missed |
| Peak DNL, peak INL | 0.35, 0.6 LSB | 0.338, 0.568 LSB at ss_cold, 38.9 ps from T; tt and ff_hot not settled | missed |
| Mean peak INL over mismatch, untrimmed | 0.8 LSB | 7 of 10 samples not settled; 1.19 to 2.22 LSB in the other three | missed |
| Reset overlap t_rst (project row) | 150 ps | 72 to 142 ps | met |
| Smallest charging pulse (project row) | 5 ps | 1 ps | met |
| ref_p/ref_n skew (project row) | 10 ps | 1.8 to 6.9 ps | met |
| Replica buffer phase margin (project row) | 60 deg | 81.0 to 89.4 deg | met |
| Replica buffer tracking over the control window (project row) | 3 mV | 0.20 to 1.95 mV | met |
| Single-shot rms, model agreement | 0.5, 0.1 LSB | no model yet | not built |
| Logic bench, slack, routing | 0 failures, 0 ns, 0 | no readout logic or flow yet | not built |

The pump, phase detector and bias now work as blocks, and the line reaches both ends of its
range at every corner. The locked loop is what still fails. In a probe run at tt the pump moved
vctrl by about a fifth of what its pulses should move, and the loop settles 26 ps late there.
From the minimum-delay end it is still pulling in after 330 ns at ss_cold, and at ff_hot it
stops at 1.055 T. Scratch runs traced the tt offset to the timing of the pump's dummy legs
(doc/notes/dll-small-pulse-gain.md). The conversion bench also starts too
soon after enable, while the line's bias is still moving. The power figure waits for a
conversion run that starts locked; the decoder runs in the cosimulation and its supply current
is not counted in it.

The block benches range and cp_trim were also run at the crossed corners (doc/crossed_corners.md).
The slow end misses there at ss, 1.98 V, 85 C (1.170 T) and at ss with low passives, -40 C
(2.671 T), and code 15 reaches only 12.35 to 12.76% at ss with low passives.

## Running it

The project needs ngspice, xschem, Icarus Verilog and the SKY130 PDK under `PDK_ROOT`, and
the sign-off command `signoff`, which judges every figure below against the specification.
Only a run whose last line reads `SIGNOFF PASS` is signed off. While rows and parts stand in
`signoff/pending` (not met or not built) the best a run can end with is `SIGNOFF OPEN`.

The typical conversion bench, one corner:

```
make build && signoff sim signoff/gratingtap.toml conversion --corner tt
```

The tests, as CI runs them (build, the pytest suite, then `signoff run` on every
configuration in `signoff/`):

```
make check
```

`signoff` comes with the machine and is not part of this repository. `.ci/run` installs make
and pytest, prints `signoff/pending`, and calls `make check`.

Three targets run outside CI. `make lock-point` reruns lock_min_delay at the three corners and
regenerates bench/lib/lock_point.spice, the loop state from which the conversion, linearity and
loop-step benches start; it must be rerun after any change to the line or the loop.
`make crossed` runs the block benches at the crossed corners of bench/crossed_corners.toml, and
`make powerup-lock` runs a lock from a supply ramp with enable raised as the pin table allows.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| ref_clk | in | 400 MHz reference. It must run for at least 60 ns before enable rises, so that the slow-end clamp has settled |
| enable | in | starts the DLL. It must stay low until 2 us after the supply reaches 1.62 V, and low for at least 4 periods before each start |
| trim0 to trim3 | in | charge-pump up/down ratio, -16% + 2% x code, static |
| start, stop | in | rising edges sample the phases |
| rst_n | in | clears the stop bank's toggle flop |
| code0 to code5 | out | interval in LSB |
| error | out | no clean front in a sampled word |

The usable range is 60 ps to 2.40 ns. An interval within the 2.5 LSB reading-error budget of
either end (0 or 64 LSB) can read at the far end of the code.

## Bench times

Measured in the CI run of commit 4b8b03d on 8 cores, one ngspice thread a run, from each run's
deck to its last output.

| Bench | Runs | Minutes per run | CPU minutes |
|---|---|---|---|
| conversion | 3 | 22 to 27 | 75 |
| lock_min_delay, lock_max_delay | 6 | 13 to 18 | 91 |
| linearity | 3 | 7 to 8 | 23 |
| linearity_untrimmed | 10 | 7 to 9 | 82 |
| loop_step | 3 | 8 to 9 | 26 |
| startup | 6 | 13 to 15 | 84 |
| range | 6 | 5 to 7 | 32 |
| ref_drive | 6 | 2 to 3 | 15 |
| cp_trim | 6 | 2 | 12 |
| pump_buffer | 6 | 1 to 2 | 7 |

That is about 450 CPU-minutes. `signoff run` took 3431 s of spec simulation, and the whole
`.ci/run` 3475 s (58 minutes), against the 50 minutes aimed at. The start-up bench, which now
carries the whole line and runs the clamp reference's clock for 2 us, costs 84 of them.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells |
| spice/ | hand-written levels: gt_line, gt_dll, gt_bank, the decoder's cosimulation wrapper, gratingtap |
| rtl/ | the decoder core in SystemVerilog |
| bench/ | ngspice testbenches, one a row group, with shared parts in bench/lib |
| measure/ | measurement scripts that the benches run afterwards (DNL/INL extractor, lock detector, loop gain, conversion reading) |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | pytest tests of the measurement scripts and the decoder, with self-made runs in tests/cases |
| doc/ | the design review and design notes |
